# Loop-switch dummies removed from the integrators

## What failed

With the half-size dummies on the loop switches (MOS devices with drain and
source on one net, on inn and on Ci's inner plate), int1_step gave a
charge-transfer error of 0.193 % at typical against the 0.2 % row. The
dummies add their gate and junction capacitance to inn, and the error grows
with that capacitance.

## Fix

The six dummies of each integrator are removed, in the schematics and in the
copies of the integrators in the int1_loop and int2_loop benches. The loop
switches stay complementary transmission gates with equal NMOS and PMOS
sizes, whose channel charges partly cancel. int1_step then gives 0.129 % at
typical (run int1_step, typ_1p20V_27C), and the offset that the dummies were
meant to reduce is held to its row by int1_offset over 30 mismatch samples.

## Not the cause of the transient failures

Removing the dummies did not cure the "timestep too small" stops of the whole
loop (see the note on phase-edge convergence); those moved by a few clocks
and came back.
