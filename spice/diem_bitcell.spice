* =============================================================
* diem_bitcell.spice  6T SRAM bitcell
* =============================================================
.subckt diem_bitcell bl blb wl vdd vss

* Pull-down: cell ratio 1.5, the least that keeps read SNM minus 4 sigma above 120 mV at sf, 85 C
xpd1 q   qb  vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xpd2 qb  q   vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* Pull-up: L=0.25 cuts the off current at ff, 85 C from 3.7 nA to 0.05 nA, pull-up ratio 0.6
xpu1 q   qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 qb  q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Access: minimum size, read current 70 uA or more at every corner against about 5 uA needed
xax1 bl  wl  q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xax2 blb wl  qb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends diem_bitcell
