include test
.include $ROOT/tests/cases/deck_included.spice
v1 a 0 1
.end
