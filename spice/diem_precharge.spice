* =============================================================
* diem_precharge.spice  bitline precharge and equaliser
* =============================================================
* The pull-ups are off in power-down but keep minimum length. The bitlines
* float there and settle within millivolts of vdd, so the devices carry
* almost no current.
.subckt diem_precharge pre_n bl blb vdd
xpull_bl  bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.2   as=0.2   pd=1.98 ps=1.98 $ 0 V to vdd-10 mV in 0.6 ns at ss
xpull_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.2   as=0.2   pd=1.98 ps=1.98 $ same as bl side
xequal    bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ shares charge first, keeps pre_n load low
.ends diem_precharge
