root test
vdata d 0 pwl file="$ROOT/tests/cases/wave.txt"
.end
