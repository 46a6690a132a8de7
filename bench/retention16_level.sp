DIEM16 retention16_level: vdda's retention level with the header and array alone
* =============================================================
* retention16_level.sp  first guess of vdda for the retention point
* =============================================================
* diem.retention runs this deck before the whole variant's retention
* operating point, and sets vdda and the cells' high nodes there to the
* level found here, so that the whole variant's operating point starts
* next to its solution. sleep is high, the word lines low and the
* bitlines at vdd; nodesets.inc sets each cell to the state it holds.
.include $ROOT/spice/diem16_array.spice
.include $ROOT/spice/diem_header.spice
.include nodesets.inc

vdd    vdd   0 {vdd}
vsleep sleep 0 {vdd}

xheader sleep vdd vdda 0 diem_header
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+      vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+      vdda 0 diem16_array

.control
set num_threads=1
op
let level_v = v(vdda)
echo "level_v = $&level_v"
rusage all
.endc
.end
