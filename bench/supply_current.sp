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
+ @m.xdut.xpre0.xpull_bl.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre0.xpull_blb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xpre1.xpull_bl.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre1.xpull_blb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xpre2.xpull_bl.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre2.xpull_blb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xpre3.xpull_bl.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre3.xpull_blb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xpre4.xpull_bl.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre4.xpull_blb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xpre5.xpull_bl.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre5.xpull_blb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xpre6.xpull_bl.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre6.xpull_blb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xpre7.xpull_bl.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre7.xpull_blb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcontrol.xpre_buf.x4.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xcontrol.xpre_buf.x6.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xcontrol.xpre_buf.x8.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xcontrol.xpre_buf.x9.msky130_fd_pr__pfet_01v8_hvt[id]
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

* bitline charge: the precharge pull-ups draw it from vdd
let pull = 0 * time
foreach col 0 1 2 3 4 5 6 7
  let pull = pull + abs(@m.xdut.xpre{$col}.xpull_bl.msky130_fd_pr__pfet_01v8[id])
  let pull = pull + abs(@m.xdut.xpre{$col}.xpull_blb.msky130_fd_pr__pfet_01v8[id])
end
let drive = abs(@m.xdut.xcontrol.xpre_buf.x4.msky130_fd_pr__pfet_01v8_hvt[id])
let drive = drive + abs(@m.xdut.xcontrol.xpre_buf.x6.msky130_fd_pr__pfet_01v8_hvt[id])
let drive = drive + abs(@m.xdut.xcontrol.xpre_buf.x8.msky130_fd_pr__pfet_01v8_hvt[id])
let drive = drive + abs(@m.xdut.xcontrol.xpre_buf.x9.msky130_fd_pr__pfet_01v8_hvt[id])
meas tran bitline_avg avg pull from=$&start to=$&stop
meas tran pre_n_avg avg drive from=$&start to=$&stop
if length(bitline_avg) = 0 or length(pre_n_avg) = 0
  echo "error: no precharge current"
  quit 1
end

let average_ua = abs(supply) * 1e6
let energy_pj = abs(supply) * v(vdd_macro)[0] * (stop - start) / cycles * 1e12
let bitline_pc = bitline_avg * (stop - start) / cycles * 1e12
let pre_n_pc = pre_n_avg * (stop - start) / cycles * 1e12
echo "average_ua = $&average_ua"
echo "energy_per_cycle_pj = $&energy_pj"
echo "bitline_charge_pc = $&bitline_pc"
echo "pre_n_charge_pc = $&pre_n_pc"
rusage all
.endc
.end
