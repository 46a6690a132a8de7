DIEM modes: power-down, wake-up, input timing and short low time
* =============================================================
* modes.sp  whole-macro mode changes
* =============================================================
.include $ROOT/spice/diem_array.spice
.include $ROOT/spice/diem.spice
.include $ROOT/bench/modes.stim
.include $ROOT/bench/checkerboard_inverse.ic

* output latches against the SR stages
* The latches start at 0f and each SR stage at the opposite value, which it
* keeps through the writes until the first read (of 3c). Bits 2, 3, 6 and 7
* must then hold and bits 0, 1, 4 and 5 move once, so a latch that passes
* on the SR stage's start state shows as a glitch. a_560_47 and a_713_21
* are dlxtp_1's storage node and its complement.
.ic v(dout0)={vdd} v(xdut.xcontrol.xq0.a_560_47)={vdd} v(xdut.xcontrol.xq0.a_713_21)=0
+ v(xdut.sa0)=0 v(xdut.xsense0.doutb)={vdd}
.ic v(dout1)={vdd} v(xdut.xcontrol.xq1.a_560_47)={vdd} v(xdut.xcontrol.xq1.a_713_21)=0
+ v(xdut.sa1)=0 v(xdut.xsense1.doutb)={vdd}
.ic v(dout2)={vdd} v(xdut.xcontrol.xq2.a_560_47)={vdd} v(xdut.xcontrol.xq2.a_713_21)=0
+ v(xdut.sa2)=0 v(xdut.xsense2.doutb)={vdd}
.ic v(dout3)={vdd} v(xdut.xcontrol.xq3.a_560_47)={vdd} v(xdut.xcontrol.xq3.a_713_21)=0
+ v(xdut.sa3)=0 v(xdut.xsense3.doutb)={vdd}
.ic v(dout4)=0 v(xdut.xcontrol.xq4.a_560_47)=0 v(xdut.xcontrol.xq4.a_713_21)={vdd}
+ v(xdut.sa4)={vdd} v(xdut.xsense4.doutb)=0
.ic v(dout5)=0 v(xdut.xcontrol.xq5.a_560_47)=0 v(xdut.xcontrol.xq5.a_713_21)={vdd}
+ v(xdut.sa5)={vdd} v(xdut.xsense5.doutb)=0
.ic v(dout6)=0 v(xdut.xcontrol.xq6.a_560_47)=0 v(xdut.xcontrol.xq6.a_713_21)={vdd}
+ v(xdut.sa6)={vdd} v(xdut.xsense6.doutb)=0
.ic v(dout7)=0 v(xdut.xcontrol.xq7.a_560_47)=0 v(xdut.xcontrol.xq7.a_713_21)={vdd}
+ v(xdut.sa7)={vdd} v(xdut.xsense7.doutb)=0

* A largest step of 1 ns (max_step_ps in modes.sched) at the default
* trtol of 7 let ngspice take the word-line and pre_n edges in long
* steps, so they ran as straight lines over 60 to 80 ps: access
* was 200 ps slow at tt and a false precharge overlap of 0.12 ns appeared.
* trtol=1 holds the step at the edges.
.option trtol=1

* supply
vdd_drv   vdd_drv   0 {vdd}
vdd_macro vdd_macro 0 {vdd}
vss       vss       0 0

.include $ROOT/bench/harness.spice

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

* bypass: a device whose terminal voltages moved less than the solver's
* tolerances keeps its last evaluation. The same counts at tt, ff and sf,
* in 20% less time. The current benches keep it off: it moved standby at
* tt by 26%.
.option bypass=1

.control
set num_threads=1
save clk pd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ xdut.clk_g xdut.pre_n xdut.en_wl xdut.sae xdut.wen
+ xdut.wl0 xdut.wl1 xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5 xdut.wl6 xdut.wl7
+ xdut.bl0 xdut.bl1 xdut.bl2 xdut.bl3 xdut.bl4 xdut.bl5 xdut.bl6 xdut.bl7
+ xdut.blb0 xdut.blb1 xdut.blb2 xdut.blb3 xdut.blb4 xdut.blb5 xdut.blb6 xdut.blb7
+ xdut.sa0 xdut.sa1 xdut.sa2 xdut.sa3 xdut.sa4 xdut.sa5 xdut.sa6 xdut.sa7
+ xdut.addr_q0 xdut.addr_q1 xdut.addr_q2 xdut.xcontrol.we_q
+ xdut.din_q0 xdut.din_q1 xdut.din_q2 xdut.din_q3 xdut.din_q4 xdut.din_q5 xdut.din_q6 xdut.din_q7
+ xdut.xarray.xr0c0_q xdut.xarray.xr0c1_q xdut.xarray.xr0c2_q xdut.xarray.xr0c3_q
+ xdut.xarray.xr0c4_q xdut.xarray.xr0c5_q xdut.xarray.xr0c6_q xdut.xarray.xr0c7_q
+ xdut.xarray.xr1c0_q xdut.xarray.xr1c1_q xdut.xarray.xr1c2_q xdut.xarray.xr1c3_q
+ xdut.xarray.xr1c4_q xdut.xarray.xr1c5_q xdut.xarray.xr1c6_q xdut.xarray.xr1c7_q
+ xdut.xarray.xr2c0_q xdut.xarray.xr2c1_q xdut.xarray.xr2c2_q xdut.xarray.xr2c3_q
+ xdut.xarray.xr2c4_q xdut.xarray.xr2c5_q xdut.xarray.xr2c6_q xdut.xarray.xr2c7_q
+ xdut.xarray.xr3c0_q xdut.xarray.xr3c1_q xdut.xarray.xr3c2_q xdut.xarray.xr3c3_q
+ xdut.xarray.xr3c4_q xdut.xarray.xr3c5_q xdut.xarray.xr3c6_q xdut.xarray.xr3c7_q
+ xdut.xarray.xr4c0_q xdut.xarray.xr4c1_q xdut.xarray.xr4c2_q xdut.xarray.xr4c3_q
+ xdut.xarray.xr4c4_q xdut.xarray.xr4c5_q xdut.xarray.xr4c6_q xdut.xarray.xr4c7_q
+ xdut.xarray.xr5c0_q xdut.xarray.xr5c1_q xdut.xarray.xr5c2_q xdut.xarray.xr5c3_q
+ xdut.xarray.xr5c4_q xdut.xarray.xr5c5_q xdut.xarray.xr5c6_q xdut.xarray.xr5c7_q
+ xdut.xarray.xr6c0_q xdut.xarray.xr6c1_q xdut.xarray.xr6c2_q xdut.xarray.xr6c3_q
+ xdut.xarray.xr6c4_q xdut.xarray.xr6c5_q xdut.xarray.xr6c6_q xdut.xarray.xr6c7_q
+ xdut.xarray.xr7c0_q xdut.xarray.xr7c1_q xdut.xarray.xr7c2_q xdut.xarray.xr7c3_q
+ xdut.xarray.xr7c4_q xdut.xarray.xr7c5_q xdut.xarray.xr7c6_q xdut.xarray.xr7c7_q
run
linearize
set wr_singlescale
set wr_vecnames
wrdata modes.dat all
rusage all
.endc
.end
