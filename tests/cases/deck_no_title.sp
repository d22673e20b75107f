* no title line
v1 a 0 1
.end
