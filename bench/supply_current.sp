DIEM supply_current: read and write alternating at 50 MHz
* =============================================================
* supply_current.sp  average supply current of the macro
* =============================================================
.include $ROOT/spice/diem_array.spice
.include $ROOT/spice/diem.spice
.include $ROOT/bench/supply_current.stim
.include $ROOT/bench/checkerboard.ic

* supply
vdd_drv   vdd_drv   0 {vdd}
vdd_macro vdd_macro 0 {vdd}
vss       vss       0 0

.include $ROOT/bench/harness.spice

* The schedule's largest step is 100 ps, and trtol=1 holds the step
* short at every edge, as in macro_rw.
.option trtol=1

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
save vdd_macro vdd_macro#branch
run

* average over the last 8 cycles, 4 reads and 4 writes
let start = 50n
let stop = 210n
let cycles = 8
meas tran supply avg i(vdd_macro) from=$&start to=$&stop
if length(supply) = 0
  echo "error: no supply current"
  quit 1
end

let average_ua = abs(supply) * 1e6
let energy_pj = abs(supply) * v(vdd_macro)[0] * (stop - start) / cycles * 1e12
echo "average_ua = $&average_ua"
echo "energy_per_cycle_pj = $&energy_pj"
rusage all
.endc
.end
