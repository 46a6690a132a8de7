* =============================================================
* diem_precharge.spice  bitline precharge and equaliser
* =============================================================
* The pull-ups are off in power-down but keep minimum length. The bitlines
* float there and settle within millivolts of vdd, so the devices carry
* almost no current.
.subckt diem_precharge pre_n bl blb vdd
xpull_bl  bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68 ps=1.68 $ 0 V to vdd-10 mV in 0.84 ns at ss
xpull_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68 ps=1.68 $ same as bl side
xequal    bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ shares charge first, keeps pre_n load low
.ends diem_precharge
