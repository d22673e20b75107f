# Cascoded op-amp dead after power-down release

## What failed

In the first cascoded cut, the cascode bias current came from MPS, a PMOS
with its gate on the mirror's diode node nd. The op-amp was run as a
follower with the bias block, starting in power-down and released at 10 us.
At slow_1p08V_0C vcasc was still at 0 V and the output at 0 V 50 us after
release. At ff 1.32 V 0 C the output came up between 10 and 50 us after
release.

int1_step did not show it, because it starts from zero node voltages, where
nd is at 0 V and MPS is fully on.

## Cause

In power-down nd is pulled to avdd and vcasc to vss. After release the
cascodes are off, so the first stage carries no current and nd stays near
avdd. MPS then carries only leakage, and that is all that charges vcasc.

## Fix

MPS takes its gate from its own diode MPD, which one finger of the bias
mirror (M5C, 0.25 uA) feeds. vcasc now rises with ibias, whatever the first
stage does. M16 holds MPD's gate at avdd in power-down.

The bench opamp_start runs the same follower and prints the time from
release until the output stays within 5 mV of vcm. It gives 1.15, 1.85 and
0.69 us at typical, slow and fast, and 1.35 us at ss 1.08 V 70 C and 0.98 us
at ff 1.32 V 0 C. The project row opamp1_start holds it under 10 us, the
bias start-up budget, and the planted fault opamp_cascode_bias_from_nd puts
the gate back on nd.
