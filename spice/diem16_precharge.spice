* =============================================================
* diem16_precharge.spice  16-row bitline precharge and equaliser
* =============================================================
* The pull-ups are off in power-down but keep minimum length, as in
* diem_precharge: the bitlines float near vdd there, so the devices carry
* almost no current.
.subckt diem16_precharge pre_n bl blb vdd
xpull_bl  bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ 22 fF bitline, 0 V to vdd-10 mV within 1 ns at ss
xpull_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ same as bl side
xequal    bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ shares charge first, keeps pre_n load low
.ends diem16_precharge
