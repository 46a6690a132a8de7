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
+ xdut.xarray.xr0c0_q xdut.xarray.xr0c1_q xdut.xarray.xr0c2_q xdut.xarray.xr0c3_q xdut.xarray.xr0c4_q xdut.xarray.xr0c5_q xdut.xarray.xr0c6_q xdut.xarray.xr0c7_q
+ xdut.xarray.xr1c0_q xdut.xarray.xr1c1_q xdut.xarray.xr1c2_q xdut.xarray.xr1c3_q xdut.xarray.xr1c4_q xdut.xarray.xr1c5_q xdut.xarray.xr1c6_q xdut.xarray.xr1c7_q
+ xdut.xarray.xr2c0_q xdut.xarray.xr2c1_q xdut.xarray.xr2c2_q xdut.xarray.xr2c3_q xdut.xarray.xr2c4_q xdut.xarray.xr2c5_q xdut.xarray.xr2c6_q xdut.xarray.xr2c7_q
+ xdut.xarray.xr3c0_q xdut.xarray.xr3c1_q xdut.xarray.xr3c2_q xdut.xarray.xr3c3_q xdut.xarray.xr3c4_q xdut.xarray.xr3c5_q xdut.xarray.xr3c6_q xdut.xarray.xr3c7_q
+ xdut.xarray.xr4c0_q xdut.xarray.xr4c1_q xdut.xarray.xr4c2_q xdut.xarray.xr4c3_q xdut.xarray.xr4c4_q xdut.xarray.xr4c5_q xdut.xarray.xr4c6_q xdut.xarray.xr4c7_q
+ xdut.xarray.xr5c0_q xdut.xarray.xr5c1_q xdut.xarray.xr5c2_q xdut.xarray.xr5c3_q xdut.xarray.xr5c4_q xdut.xarray.xr5c5_q xdut.xarray.xr5c6_q xdut.xarray.xr5c7_q
+ xdut.xarray.xr6c0_q xdut.xarray.xr6c1_q xdut.xarray.xr6c2_q xdut.xarray.xr6c3_q xdut.xarray.xr6c4_q xdut.xarray.xr6c5_q xdut.xarray.xr6c6_q xdut.xarray.xr6c7_q
+ xdut.xarray.xr7c0_q xdut.xarray.xr7c1_q xdut.xarray.xr7c2_q xdut.xarray.xr7c3_q xdut.xarray.xr7c4_q xdut.xarray.xr7c5_q xdut.xarray.xr7c6_q xdut.xarray.xr7c7_q
run
linearize
set wr_singlescale
set wr_vecnames
wrdata read_path.dat all
rusage all
.endc
.end
