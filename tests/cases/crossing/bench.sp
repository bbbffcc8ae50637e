switch_ron stand-in for the crossing script tests

.include $ROOT/build/bench/bias.spice
.end
