* included part
.model seq d_cosim sim_args=["$ROOT/build/seq/x.vvp"]
