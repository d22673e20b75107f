# Comparator strobed on an unsettled v2

## What failed

With the strobe rising about 80 ns after p1, the comparator often decided
against the sign of v2, and in the whole loop y was wrong in one clock out
of three or four. Strobing on the clock's rising edge instead put the new y
on the DAC selects while p2 was still high, so the references switched on
Cs1 and Cd2 at the end of the integration.

## Cause

At the start of phase 1, int2 was still recovering from its reconfiguration
when the strobe came, and the decision followed the transient. Any strobe
before p2 falls races the DAC selects, which are p2 and y.

## Fix

strobe = NOR(rq1n, p1b): it rises with p1, after p2 has fallen and after the
hold gate has closed int2's phase-1 loop, and falls with the clock. y then
changes only while the DAC selects are low, and int2 holds its phase-2
result to within a millivolt by the time the strobe rises. The two stages of
the p1 delay chain that only timed the old strobe are removed.
