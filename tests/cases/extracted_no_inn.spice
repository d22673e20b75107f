* Extraction in which the net inn is missing
.subckt sumwake_int1 a b x ci out
C0 a b 0.1f
C1 a x 0.02f
C2 ci out 1f
.ends
