DIEM write_path: writes back to back at the shortest clock, then reads
* =============================================================
* write_path.sp  whole-macro writes and reads at the shortest clock
* =============================================================
.include $ROOT/spice/diem_array.spice
.include $ROOT/spice/diem.spice
.include $ROOT/bench/write_path.stim
.include $ROOT/bench/checkerboard_inverse.ic

* trtol=1 holds the step short at every edge of the 100 ps largest step,
* as in macro_rw.
.option trtol=1

* supply
vdd_drv   vdd_drv   0 {vdd}
vdd_macro vdd_macro 0 {vdd}
vss       vss       0 0

.include $ROOT/bench/harness.spice

* KLU in place of ngspice's default Sparse solver (design note 3.8)
.option klu

* bypass: a device whose terminal voltages moved less than the solver's
* tolerances keeps its last evaluation. At ss it gave the same bits and
* cells in 21% less time.
.option bypass=1

.control
set num_threads=1
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ xdut.clk_g xdut.en_wl xdut.wen xdut.xcontrol.clk_w xdut.xcontrol.clk_w_b
+ xdut.din_q0 xdut.din_q1 xdut.din_q2 xdut.din_q3 xdut.din_q4 xdut.din_q5 xdut.din_q6 xdut.din_q7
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
wrdata write_path.dat all
rusage all
.endc
.end
