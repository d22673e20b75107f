* Extraction with an unreadable capacitor value
.subckt sumwake_int1 a b x inn ci out
C0 a b 0.1f
C1 a x 1.2.3f
C2 out inn 0.1f
C3 ci out 1f
.ends
