# int1 offset drift at fast, 70 C

With the clock generator and DAC replaced by pulse sources, int1_offset gives
-0.02 mV at typical and +0.12 mV at slow_1p08V_0C, but -1.76 mV at
fast_1p32V_70C (v1 drifts by -0.44 mV a clock). The drift is an offset of the
same sign in every clock and is not signal charge, so we read it as leakage
into the summing island (b, x and Ci1's inner plate) of about 55 pA. The
likely sources are the drain junctions of the PMOS halves of the
virtual-ground transmission gates and of the dummies, which leak from avdd
into nodes at vcm.

This is open. The 30-sample run at that corner has not been made. Candidates
are NMOS-only switches on the summing island, which conduct at vcm with
L 0.3 um, or fewer and smaller dummies there.
