model deck case
.include $ROOT/spice/diem_array.spice
.include $ROOT/spice/diem.spice
.include $ROOT/bench/harness.spice
v1 a 0 {vdd}
.end
