DIEM16 write_slice16: writes back to back on the slice, then reads
* =============================================================
* write_slice16.sp  column 0 of DIEM16 written and read at the shortest clock
* =============================================================
.include $ROOT/spice/diem16_column.spice
.include $ROOT/spice/diem16_row_load.spice
.include $ROOT/spice/diem16_slice.spice
.include $ROOT/bench/write_slice16.stim
.include $ROOT/bench/checkerboard16_column_inverse.ic

* supply
vdd_drv   vdd_drv   0 {vdd}
vdd_macro vdd_macro 0 {vdd}
vss       vss       0 0

.include $ROOT/bench/harness16.spice

* macro
xdut clk cs pd ret we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_macro vss diem16_slice

* trtol=1 holds the step short at every edge of the 100 ps largest step,
* as in macro16_rw.
.option trtol=1
.option klu

* bypass: a device whose terminal voltages moved less than the solver's
* tolerances keeps its last evaluation. At ss it gave the same bits and
* cells, and the write-data latches' timing within 1 ps, in 7% less time.
.option bypass=1

.control
set num_threads=1
save clk dout0 xdut.clk_g xdut.en_wl xdut.wen xdut.xcontrol.clk_w xdut.xcontrol.clk_w_b xdut.din_q0 xdut.bl0 xdut.blb0
+ xdut.wl0 xdut.wl1 xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5 xdut.wl6 xdut.wl7 xdut.wl8 xdut.wl9 xdut.wl10 xdut.wl11 xdut.wl12 xdut.wl13 xdut.wl14 xdut.wl15
+ xdut.xarray.xr0c0_q xdut.xarray.xr1c0_q xdut.xarray.xr2c0_q xdut.xarray.xr3c0_q xdut.xarray.xr4c0_q xdut.xarray.xr5c0_q xdut.xarray.xr6c0_q xdut.xarray.xr7c0_q
+ xdut.xarray.xr8c0_q xdut.xarray.xr9c0_q xdut.xarray.xr10c0_q xdut.xarray.xr11c0_q xdut.xarray.xr12c0_q xdut.xarray.xr13c0_q xdut.xarray.xr14c0_q xdut.xarray.xr15c0_q
run
linearize
set wr_singlescale
set wr_vecnames
wrdata write_slice16.dat all
rusage all
.endc
.end
