# Comparator decisions stuck on the previous result

## What failed

In comp_decide at typical, every decision came out low (y = 0) whatever the
sign of the 1 mV input. The comparator behaved as if it had several mV of
hysteresis in favour of its last decision.

## Cause

The Lewis-Gray outputs (outa, outb) drove a NAND SR latch directly. The input
capacitance of a NAND gate depends on its state, because the series NMOS
stack is either tied to a low output or floating high. After a decision the
two outputs therefore saw different loads at the start of the next
regeneration, and the side that had won last time was favoured.

## Fix

Each latch output now drives one minimum inverter (ra, rb), and those drive a
NOR SR latch. In reset both inverters are in the same state, so outa and outb
see equal loads. With this change the decisions follow the input at all three
corners.
