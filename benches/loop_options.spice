* Time-step control is loosened (trtol, chgtol) while reltol stays at 1e-4.
* At 1e-3 the runs stopped at falling clock edges, one step after Newton had
* accepted a state it could not leave. rshunt puts 1 TOhm from every node to
* ground, which keeps the matrix well conditioned while the sampling plates
* float between phases. There is no cshunt: 0.1 fF on the inner node of
* every cap_cmim, behind the model's 55 mOhm plate resistance, stopped runs
* at phase edges. KLU replaces the default sparse solver, under which the
* comparator's idle latch flipped at unrelated clock edges.
.option trtol=50 chgtol=1e-13 rshunt=1e12 klu
