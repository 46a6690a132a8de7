DIEM16 macro16_rw: checkerboard written over its inverse and read
* =============================================================
* macro16_rw.sp  whole-variant write and read bench
* =============================================================
.include $ROOT/spice/diem16_array.spice
.include $ROOT/spice/diem16.spice
.include $ROOT/bench/macro16_rw.stim
.include $ROOT/bench/checkerboard16_inverse.ic

* trtol=1 holds the step short at every edge of the 100 ps largest step,
* as in macro_rw
.option trtol=1

* supply
vdd_drv   vdd_drv   0 {vdd}
vdd_macro vdd_macro 0 {vdd}
vss       vss       0 0

.include $ROOT/bench/harness16.spice

* macro
xdut clk cs pd ret we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_macro vss diem16

.option klu

* bypass: a device whose terminal voltages moved less than the solver's
* tolerances keeps its last evaluation. At tt the access moved by 0.1 ps
* and the split by 0.6 mV, in 24% less time.
.option bypass=1

.control
set num_threads=1
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ xdut.clk_g xdut.pre_n xdut.en_wl xdut.sae xdut.wen xdut.vdda xdut.sleep xdut.xcontrol.q_open
+ xdut.wl0 xdut.wl1 xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5 xdut.wl6 xdut.wl7 xdut.wl8 xdut.wl9 xdut.wl10 xdut.wl11 xdut.wl12 xdut.wl13 xdut.wl14 xdut.wl15
+ xdut.bl0 xdut.bl1 xdut.bl2 xdut.bl3 xdut.bl4 xdut.bl5 xdut.bl6 xdut.bl7 xdut.bl8 xdut.bl9 xdut.bl10 xdut.bl11 xdut.bl12 xdut.bl13 xdut.bl14 xdut.bl15
+ xdut.blb0 xdut.blb1 xdut.blb2 xdut.blb3 xdut.blb4 xdut.blb5 xdut.blb6 xdut.blb7 xdut.blb8 xdut.blb9 xdut.blb10 xdut.blb11 xdut.blb12 xdut.blb13 xdut.blb14 xdut.blb15
+ xdut.sa0 xdut.sa1 xdut.sa2 xdut.sa3 xdut.sa4 xdut.sa5 xdut.sa6 xdut.sa7 xdut.sa8 xdut.sa9 xdut.sa10 xdut.sa11 xdut.sa12 xdut.sa13 xdut.sa14 xdut.sa15
+ xdut.addr_q0 xdut.addr_q1 xdut.addr_q2 xdut.addr_q3 xdut.xcontrol.we_q
+ xdut.din_q0 xdut.din_q1 xdut.din_q2 xdut.din_q3 xdut.din_q4 xdut.din_q5 xdut.din_q6 xdut.din_q7 xdut.din_q8 xdut.din_q9 xdut.din_q10 xdut.din_q11 xdut.din_q12 xdut.din_q13 xdut.din_q14 xdut.din_q15
+ xdut.xarray.xr0c0_q xdut.xarray.xr0c1_q xdut.xarray.xr0c2_q xdut.xarray.xr0c3_q xdut.xarray.xr0c4_q xdut.xarray.xr0c5_q xdut.xarray.xr0c6_q xdut.xarray.xr0c7_q
+ xdut.xarray.xr0c8_q xdut.xarray.xr0c9_q xdut.xarray.xr0c10_q xdut.xarray.xr0c11_q xdut.xarray.xr0c12_q xdut.xarray.xr0c13_q xdut.xarray.xr0c14_q xdut.xarray.xr0c15_q
+ xdut.xarray.xr1c0_q xdut.xarray.xr1c1_q xdut.xarray.xr1c2_q xdut.xarray.xr1c3_q xdut.xarray.xr1c4_q xdut.xarray.xr1c5_q xdut.xarray.xr1c6_q xdut.xarray.xr1c7_q
+ xdut.xarray.xr1c8_q xdut.xarray.xr1c9_q xdut.xarray.xr1c10_q xdut.xarray.xr1c11_q xdut.xarray.xr1c12_q xdut.xarray.xr1c13_q xdut.xarray.xr1c14_q xdut.xarray.xr1c15_q
+ xdut.xarray.xr2c0_q xdut.xarray.xr2c1_q xdut.xarray.xr2c2_q xdut.xarray.xr2c3_q xdut.xarray.xr2c4_q xdut.xarray.xr2c5_q xdut.xarray.xr2c6_q xdut.xarray.xr2c7_q
+ xdut.xarray.xr2c8_q xdut.xarray.xr2c9_q xdut.xarray.xr2c10_q xdut.xarray.xr2c11_q xdut.xarray.xr2c12_q xdut.xarray.xr2c13_q xdut.xarray.xr2c14_q xdut.xarray.xr2c15_q
+ xdut.xarray.xr3c0_q xdut.xarray.xr3c1_q xdut.xarray.xr3c2_q xdut.xarray.xr3c3_q xdut.xarray.xr3c4_q xdut.xarray.xr3c5_q xdut.xarray.xr3c6_q xdut.xarray.xr3c7_q
+ xdut.xarray.xr3c8_q xdut.xarray.xr3c9_q xdut.xarray.xr3c10_q xdut.xarray.xr3c11_q xdut.xarray.xr3c12_q xdut.xarray.xr3c13_q xdut.xarray.xr3c14_q xdut.xarray.xr3c15_q
+ xdut.xarray.xr4c0_q xdut.xarray.xr4c1_q xdut.xarray.xr4c2_q xdut.xarray.xr4c3_q xdut.xarray.xr4c4_q xdut.xarray.xr4c5_q xdut.xarray.xr4c6_q xdut.xarray.xr4c7_q
+ xdut.xarray.xr4c8_q xdut.xarray.xr4c9_q xdut.xarray.xr4c10_q xdut.xarray.xr4c11_q xdut.xarray.xr4c12_q xdut.xarray.xr4c13_q xdut.xarray.xr4c14_q xdut.xarray.xr4c15_q
+ xdut.xarray.xr5c0_q xdut.xarray.xr5c1_q xdut.xarray.xr5c2_q xdut.xarray.xr5c3_q xdut.xarray.xr5c4_q xdut.xarray.xr5c5_q xdut.xarray.xr5c6_q xdut.xarray.xr5c7_q
+ xdut.xarray.xr5c8_q xdut.xarray.xr5c9_q xdut.xarray.xr5c10_q xdut.xarray.xr5c11_q xdut.xarray.xr5c12_q xdut.xarray.xr5c13_q xdut.xarray.xr5c14_q xdut.xarray.xr5c15_q
+ xdut.xarray.xr6c0_q xdut.xarray.xr6c1_q xdut.xarray.xr6c2_q xdut.xarray.xr6c3_q xdut.xarray.xr6c4_q xdut.xarray.xr6c5_q xdut.xarray.xr6c6_q xdut.xarray.xr6c7_q
+ xdut.xarray.xr6c8_q xdut.xarray.xr6c9_q xdut.xarray.xr6c10_q xdut.xarray.xr6c11_q xdut.xarray.xr6c12_q xdut.xarray.xr6c13_q xdut.xarray.xr6c14_q xdut.xarray.xr6c15_q
+ xdut.xarray.xr7c0_q xdut.xarray.xr7c1_q xdut.xarray.xr7c2_q xdut.xarray.xr7c3_q xdut.xarray.xr7c4_q xdut.xarray.xr7c5_q xdut.xarray.xr7c6_q xdut.xarray.xr7c7_q
+ xdut.xarray.xr7c8_q xdut.xarray.xr7c9_q xdut.xarray.xr7c10_q xdut.xarray.xr7c11_q xdut.xarray.xr7c12_q xdut.xarray.xr7c13_q xdut.xarray.xr7c14_q xdut.xarray.xr7c15_q
+ xdut.xarray.xr8c0_q xdut.xarray.xr8c1_q xdut.xarray.xr8c2_q xdut.xarray.xr8c3_q xdut.xarray.xr8c4_q xdut.xarray.xr8c5_q xdut.xarray.xr8c6_q xdut.xarray.xr8c7_q
+ xdut.xarray.xr8c8_q xdut.xarray.xr8c9_q xdut.xarray.xr8c10_q xdut.xarray.xr8c11_q xdut.xarray.xr8c12_q xdut.xarray.xr8c13_q xdut.xarray.xr8c14_q xdut.xarray.xr8c15_q
+ xdut.xarray.xr9c0_q xdut.xarray.xr9c1_q xdut.xarray.xr9c2_q xdut.xarray.xr9c3_q xdut.xarray.xr9c4_q xdut.xarray.xr9c5_q xdut.xarray.xr9c6_q xdut.xarray.xr9c7_q
+ xdut.xarray.xr9c8_q xdut.xarray.xr9c9_q xdut.xarray.xr9c10_q xdut.xarray.xr9c11_q xdut.xarray.xr9c12_q xdut.xarray.xr9c13_q xdut.xarray.xr9c14_q xdut.xarray.xr9c15_q
+ xdut.xarray.xr10c0_q xdut.xarray.xr10c1_q xdut.xarray.xr10c2_q xdut.xarray.xr10c3_q xdut.xarray.xr10c4_q xdut.xarray.xr10c5_q xdut.xarray.xr10c6_q xdut.xarray.xr10c7_q
+ xdut.xarray.xr10c8_q xdut.xarray.xr10c9_q xdut.xarray.xr10c10_q xdut.xarray.xr10c11_q xdut.xarray.xr10c12_q xdut.xarray.xr10c13_q xdut.xarray.xr10c14_q xdut.xarray.xr10c15_q
+ xdut.xarray.xr11c0_q xdut.xarray.xr11c1_q xdut.xarray.xr11c2_q xdut.xarray.xr11c3_q xdut.xarray.xr11c4_q xdut.xarray.xr11c5_q xdut.xarray.xr11c6_q xdut.xarray.xr11c7_q
+ xdut.xarray.xr11c8_q xdut.xarray.xr11c9_q xdut.xarray.xr11c10_q xdut.xarray.xr11c11_q xdut.xarray.xr11c12_q xdut.xarray.xr11c13_q xdut.xarray.xr11c14_q xdut.xarray.xr11c15_q
+ xdut.xarray.xr12c0_q xdut.xarray.xr12c1_q xdut.xarray.xr12c2_q xdut.xarray.xr12c3_q xdut.xarray.xr12c4_q xdut.xarray.xr12c5_q xdut.xarray.xr12c6_q xdut.xarray.xr12c7_q
+ xdut.xarray.xr12c8_q xdut.xarray.xr12c9_q xdut.xarray.xr12c10_q xdut.xarray.xr12c11_q xdut.xarray.xr12c12_q xdut.xarray.xr12c13_q xdut.xarray.xr12c14_q xdut.xarray.xr12c15_q
+ xdut.xarray.xr13c0_q xdut.xarray.xr13c1_q xdut.xarray.xr13c2_q xdut.xarray.xr13c3_q xdut.xarray.xr13c4_q xdut.xarray.xr13c5_q xdut.xarray.xr13c6_q xdut.xarray.xr13c7_q
+ xdut.xarray.xr13c8_q xdut.xarray.xr13c9_q xdut.xarray.xr13c10_q xdut.xarray.xr13c11_q xdut.xarray.xr13c12_q xdut.xarray.xr13c13_q xdut.xarray.xr13c14_q xdut.xarray.xr13c15_q
+ xdut.xarray.xr14c0_q xdut.xarray.xr14c1_q xdut.xarray.xr14c2_q xdut.xarray.xr14c3_q xdut.xarray.xr14c4_q xdut.xarray.xr14c5_q xdut.xarray.xr14c6_q xdut.xarray.xr14c7_q
+ xdut.xarray.xr14c8_q xdut.xarray.xr14c9_q xdut.xarray.xr14c10_q xdut.xarray.xr14c11_q xdut.xarray.xr14c12_q xdut.xarray.xr14c13_q xdut.xarray.xr14c14_q xdut.xarray.xr14c15_q
+ xdut.xarray.xr15c0_q xdut.xarray.xr15c1_q xdut.xarray.xr15c2_q xdut.xarray.xr15c3_q xdut.xarray.xr15c4_q xdut.xarray.xr15c5_q xdut.xarray.xr15c6_q xdut.xarray.xr15c7_q
+ xdut.xarray.xr15c8_q xdut.xarray.xr15c9_q xdut.xarray.xr15c10_q xdut.xarray.xr15c11_q xdut.xarray.xr15c12_q xdut.xarray.xr15c13_q xdut.xarray.xr15c14_q xdut.xarray.xr15c15_q
run
linearize
set wr_singlescale
set wr_vecnames
wrdata macro16_rw.dat all
rusage all
.endc
.end
