* The settling after each phase edge costs several hundred time points a
* clock at 5 to 10 ms each. Time-step control is loosened (trtol, chgtol)
* while reltol stays at 1e-4: at 1e-3 Newton accepted states in which the
* comparator never regenerated and the delay chain jumped, and the run then
* stopped. cshunt puts 0.1 fF on every node, because nodes that carry only
* junction charge stopped the run at phase edges. KLU replaces the default
* sparse solver, under which the comparator's idle latch flipped at
* unrelated clock edges.
.option trtol=50 chgtol=1e-13 cshunt=1e-16 klu
