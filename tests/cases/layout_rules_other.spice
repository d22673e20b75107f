* no cell named as the test layouts' top
.subckt inverter in out vdd vss
.ends
* .subckt top a b
.subckt topper a b
.ends
