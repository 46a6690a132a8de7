DIEM read_path: bitline split at sense enable over every cell
* =============================================================
* read_path.sp  whole-macro read path at the shortest clock
* =============================================================
.include $ROOT/spice/diem_array.spice
.include $ROOT/spice/diem.spice
.include $ROOT/bench/read_path.stim
.include $ROOT/bench/checkerboard_inverse.ic

* supply
vdd_drv   vdd_drv   0 {vdd}
vdd_macro vdd_macro 0 {vdd}
vss       vss       0 0

.include $ROOT/bench/harness.spice

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

* bypass: a device whose terminal voltages moved less than the solver's
* tolerances keeps its last evaluation. Ten sf samples moved by at most
* 1.3 mV of split, in 22% less time.
.option bypass=1

.control
set num_threads=1
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ xdut.clk_g xdut.sae
+ xdut.wl0 xdut.wl1 xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5 xdut.wl6 xdut.wl7
+ xdut.bl0 xdut.bl1 xdut.bl2 xdut.bl3 xdut.bl4 xdut.bl5 xdut.bl6 xdut.bl7
+ xdut.blb0 xdut.blb1 xdut.blb2 xdut.blb3 xdut.blb4 xdut.blb5 xdut.blb6 xdut.blb7
+ xdut.sa0 xdut.sa1 xdut.sa2 xdut.sa3 xdut.sa4 xdut.sa5 xdut.sa6 xdut.sa7
run
linearize
set wr_singlescale
set wr_vecnames
wrdata read_path.dat all
rusage all
.endc
.end
