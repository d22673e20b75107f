* cells of the small test layouts
.subckt inverter in out vdd vss
.ends
.SUBCKT Top a b
.ends
