* =============================================================
* diem_decoder.spice  3-to-8 row decoder with gated address
* =============================================================
* The NAND3 decoder with a transmission-gate enable follows "Design and
* Analysis of 8x8 Static RAM", sections 2.4 and 3.3.
*
* The pfet_01v8 leaks about 80 nA/um at ff, 85 C, with l=0.15 and 0.07 nA/um
* with l=0.25. Every pull-up that can be off in power-down is therefore
* 0.25 long. While en_wl is low the clamps hold all six gated lines low, so
* every row gate is off and every word line is driven low, never floating.
.subckt diem_decoder addr0 addr1 addr2 en_wl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl_replica vdd vss

* address inverters
* The true rail is buffered as well: a flop output driving its gate and
* gated line directly dipped below half supply at sf when en_wl opened the
* gate onto the discharged line.
xaddr_n0     addr0_b   addr0     vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ charges a gated line and five row gates
xaddr_p0     addr0_b   addr0     vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ long for standby leakage, twice n
xaddr_tn0    addr0_t   addr0_b   vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ true rail, as strong as the complement
xaddr_tp0    addr0_t   addr0_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ long for standby leakage, twice n
xaddr_n1     addr1_b   addr1     vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ charges a gated line and five row gates
xaddr_p1     addr1_b   addr1     vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ long for standby leakage, twice n
xaddr_tn1    addr1_t   addr1_b   vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ true rail, as strong as the complement
xaddr_tp1    addr1_t   addr1_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ long for standby leakage, twice n
xaddr_n2     addr2_b   addr2     vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ charges a gated line and five row gates
xaddr_p2     addr2_b   addr2     vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ long for standby leakage, twice n
xaddr_tn2    addr2_t   addr2_b   vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ true rail, as strong as the complement
xaddr_tp2    addr2_t   addr2_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ long for standby leakage, twice n

* enable inverter
xen_n        en_wl_b   en_wl     vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives 6 gate pull-ups and 6 clamps
xen_p        en_wl_b   en_wl     vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ on in standby, so minimum length

* enable gates
xgate_n0     gated0    en_wl     addr0_t   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p0     gated0    en_wl_b   addr0_t   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ long, off with a high address in standby
xgate_n0_b   gated0_b  en_wl     addr0_b   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p0_b   gated0_b  en_wl_b   addr0_b   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ long, off with a high address in standby
xgate_n1     gated1    en_wl     addr1_t   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p1     gated1    en_wl_b   addr1_t   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ long, off with a high address in standby
xgate_n1_b   gated1_b  en_wl     addr1_b   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p1_b   gated1_b  en_wl_b   addr1_b   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ long, off with a high address in standby
xgate_n2     gated2    en_wl     addr2_t   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p2     gated2    en_wl_b   addr2_t   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ long, off with a high address in standby
xgate_n2_b   gated2_b  en_wl     addr2_b   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p2_b   gated2_b  en_wl_b   addr2_b   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ long, off with a high address in standby

* line clamps
xclamp0      gated0    en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls
xclamp0_b    gated0_b  en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls
xclamp1      gated1    en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls
xclamp1_b    gated1_b  en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls
xclamp2      gated2    en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls
xclamp2_b    gated2_b  en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls

* row gates
xrow_n0a     row0_b    gated0_b  row0_x    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ three in series, pulls the driver gate down
xrow_n0b     row0_x    gated1_b  row0_y    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13 $ three in series, pulls the driver gate down
xrow_n0c     row0_y    gated2_b  vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ three in series, pulls the driver gate down
xrow_p0a     row0_b    gated0_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p0b     row0_b    gated1_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p0c     row0_b    gated2_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only

xrow_n1a     row1_b    gated0    row1_x    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ three in series, pulls the driver gate down
xrow_n1b     row1_x    gated1_b  row1_y    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13 $ three in series, pulls the driver gate down
xrow_n1c     row1_y    gated2_b  vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ three in series, pulls the driver gate down
xrow_p1a     row1_b    gated0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p1b     row1_b    gated1_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p1c     row1_b    gated2_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only

xrow_n2a     row2_b    gated0_b  row2_x    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ three in series, pulls the driver gate down
xrow_n2b     row2_x    gated1    row2_y    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13 $ three in series, pulls the driver gate down
xrow_n2c     row2_y    gated2_b  vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ three in series, pulls the driver gate down
xrow_p2a     row2_b    gated0_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p2b     row2_b    gated1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p2c     row2_b    gated2_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only

xrow_n3a     row3_b    gated0    row3_x    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ three in series, pulls the driver gate down
xrow_n3b     row3_x    gated1    row3_y    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13 $ three in series, pulls the driver gate down
xrow_n3c     row3_y    gated2_b  vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ three in series, pulls the driver gate down
xrow_p3a     row3_b    gated0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p3b     row3_b    gated1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p3c     row3_b    gated2_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only

xrow_n4a     row4_b    gated0_b  row4_x    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ three in series, pulls the driver gate down
xrow_n4b     row4_x    gated1_b  row4_y    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13 $ three in series, pulls the driver gate down
xrow_n4c     row4_y    gated2    vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ three in series, pulls the driver gate down
xrow_p4a     row4_b    gated0_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p4b     row4_b    gated1_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p4c     row4_b    gated2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only

xrow_n5a     row5_b    gated0    row5_x    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ three in series, pulls the driver gate down
xrow_n5b     row5_x    gated1_b  row5_y    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13 $ three in series, pulls the driver gate down
xrow_n5c     row5_y    gated2    vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ three in series, pulls the driver gate down
xrow_p5a     row5_b    gated0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p5b     row5_b    gated1_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p5c     row5_b    gated2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only

xrow_n6a     row6_b    gated0_b  row6_x    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ three in series, pulls the driver gate down
xrow_n6b     row6_x    gated1    row6_y    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13 $ three in series, pulls the driver gate down
xrow_n6c     row6_y    gated2    vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ three in series, pulls the driver gate down
xrow_p6a     row6_b    gated0_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p6b     row6_b    gated1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p6c     row6_b    gated2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only

xrow_n7a     row7_b    gated0    row7_x    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ three in series, pulls the driver gate down
xrow_n7b     row7_x    gated1    row7_y    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13 $ three in series, pulls the driver gate down
xrow_n7c     row7_y    gated2    vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ three in series, pulls the driver gate down
xrow_p7a     row7_b    gated0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p7b     row7_b    gated1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only
xrow_p7c     row7_b    gated2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the driver gate up only

* replica row
* The chain's sense section starts from this row's line, so that sae
* follows the word line through the same gated lines and row gate.
* Each input of its NAND is a pair on both lines of one address bit, and
* one line of every pair rises in each access, so the row fires whatever
* the address. To the gated lines it is a ninth row.
xrep_n0      rep_b     gated0    rep_x     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ as a row gate
xrep_n0_b    rep_b     gated0_b  rep_x     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ as a row gate
xrep_n1      rep_x     gated1    rep_y     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13 $ as a row gate
xrep_n1_b    rep_x     gated1_b  rep_y     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13 $ as a row gate
xrep_n2      rep_y     gated2    vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ as a row gate
xrep_n2_b    rep_y     gated2_b  vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ as a row gate
xrep_p0      rep_b     gated0    rep_p0    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a pair in series, on while both lines are low
xrep_p0_b    rep_p0    gated0_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a pair in series, on while both lines are low
xrep_p1      rep_b     gated1    rep_p1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a pair in series, on while both lines are low
xrep_p1_b    rep_p1    gated1_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a pair in series, on while both lines are low
xrep_p2      rep_b     gated2    rep_p2    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a pair in series, on while both lines are low
xrep_p2_b    rep_p2    gated2_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a pair in series, on while both lines are low

* word-line drivers
xdrive_n0    wl0       row0_b    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, 0.33 ns at ss
xdrive_p0    wl0       row0_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ word-line rise, 0.56 ns at ss, long for leakage
xdrive_n1    wl1       row1_b    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, 0.33 ns at ss
xdrive_p1    wl1       row1_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ word-line rise, 0.56 ns at ss, long for leakage
xdrive_n2    wl2       row2_b    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, 0.33 ns at ss
xdrive_p2    wl2       row2_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ word-line rise, 0.56 ns at ss, long for leakage
xdrive_n3    wl3       row3_b    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, 0.33 ns at ss
xdrive_p3    wl3       row3_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ word-line rise, 0.56 ns at ss, long for leakage
xdrive_n4    wl4       row4_b    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, 0.33 ns at ss
xdrive_p4    wl4       row4_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ word-line rise, 0.56 ns at ss, long for leakage
xdrive_n5    wl5       row5_b    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, 0.33 ns at ss
xdrive_p5    wl5       row5_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ word-line rise, 0.56 ns at ss, long for leakage
xdrive_n6    wl6       row6_b    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, 0.33 ns at ss
xdrive_p6    wl6       row6_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ word-line rise, 0.56 ns at ss, long for leakage
xdrive_n7    wl7       row7_b    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, 0.33 ns at ss
xdrive_p7    wl7       row7_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ word-line rise, 0.56 ns at ss, long for leakage

* replica driver
* The replica line carries only its wire and the chain's sense stage, so it
* rises ahead of the word lines by the drivers' latency, and sae's path
* starts that far ahead of the word line while still following the gated
* lines and the row gate.
xdrive_n_rep wl_replica rep_b    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the line low between accesses
xdrive_p_rep wl_replica rep_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ half a row driver for a tenth of its load, long for leakage

* ------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------
* Each net's planned length times the extracted capacitance per um of its
* layer (make wire-cap: li1 0.126, metal1 0.147 fF/um). The group goes
* when the decoder is drawn, because LVS refuses ideal elements.
cw_gated0    gated0    vss  3.97f $ 27 um metal1, past eight rows
cw_gated0_b  gated0_b  vss  3.97f $ 27 um metal1, past eight rows
cw_gated1    gated1    vss  3.97f $ 27 um metal1, past eight rows
cw_gated1_b  gated1_b  vss  3.97f $ 27 um metal1, past eight rows
cw_gated2    gated2    vss  3.97f $ 27 um metal1, past eight rows
cw_gated2_b  gated2_b  vss  3.97f $ 27 um metal1, past eight rows
cw_addr0_t   addr0_t   vss  0.50f $ 4 um li1, inverter to its gate
cw_addr0_b   addr0_b   vss  0.50f $ 4 um li1, inverter to its gate
cw_addr1_t   addr1_t   vss  0.50f $ 4 um li1, inverter to its gate
cw_addr1_b   addr1_b   vss  0.50f $ 4 um li1, inverter to its gate
cw_addr2_t   addr2_t   vss  0.50f $ 4 um li1, inverter to its gate
cw_addr2_b   addr2_b   vss  0.50f $ 4 um li1, inverter to its gate
cw_en_wl     en_wl     vss  2.06f $ 14 um metal1, along the six gates
cw_en_wl_b   en_wl_b   vss  2.06f $ 14 um metal1, along the gates and clamps
cw_row0_b    row0_b    vss  0.38f $ 3 um li1, NAND3 to driver
cw_row1_b    row1_b    vss  0.38f $ 3 um li1, NAND3 to driver
cw_row2_b    row2_b    vss  0.38f $ 3 um li1, NAND3 to driver
cw_row3_b    row3_b    vss  0.38f $ 3 um li1, NAND3 to driver
cw_row4_b    row4_b    vss  0.38f $ 3 um li1, NAND3 to driver
cw_row5_b    row5_b    vss  0.38f $ 3 um li1, NAND3 to driver
cw_row6_b    row6_b    vss  0.38f $ 3 um li1, NAND3 to driver
cw_row7_b    row7_b    vss  0.38f $ 3 um li1, NAND3 to driver
cw_row0_x    row0_x    vss  0.13f $ 1 um li1, inside the stack
cw_row0_y    row0_y    vss  0.13f $ 1 um li1, inside the stack
cw_row1_x    row1_x    vss  0.13f $ 1 um li1, inside the stack
cw_row1_y    row1_y    vss  0.13f $ 1 um li1, inside the stack
cw_row2_x    row2_x    vss  0.13f $ 1 um li1, inside the stack
cw_row2_y    row2_y    vss  0.13f $ 1 um li1, inside the stack
cw_row3_x    row3_x    vss  0.13f $ 1 um li1, inside the stack
cw_row3_y    row3_y    vss  0.13f $ 1 um li1, inside the stack
cw_row4_x    row4_x    vss  0.13f $ 1 um li1, inside the stack
cw_row4_y    row4_y    vss  0.13f $ 1 um li1, inside the stack
cw_row5_x    row5_x    vss  0.13f $ 1 um li1, inside the stack
cw_row5_y    row5_y    vss  0.13f $ 1 um li1, inside the stack
cw_row6_x    row6_x    vss  0.13f $ 1 um li1, inside the stack
cw_row6_y    row6_y    vss  0.13f $ 1 um li1, inside the stack
cw_row7_x    row7_x    vss  0.13f $ 1 um li1, inside the stack
cw_row7_y    row7_y    vss  0.13f $ 1 um li1, inside the stack
cw_rep_b     rep_b     vss   0.38f $ 3 um li1, NAND3 to driver
cw_rep_x     rep_x     vss   0.13f $ 1 um li1, inside the stack
cw_rep_y     rep_y     vss   0.13f $ 1 um li1, inside the stack
cw_rep_p0    rep_p0    vss   0.13f $ 1 um li1, inside the stack
cw_rep_p1    rep_p1    vss   0.13f $ 1 um li1, inside the stack
cw_rep_p2    rep_p2    vss   0.13f $ 1 um li1, inside the stack
cw_replica   wl_replica vss  0.74f $ 5 um metal1, to the chain's sense stage
.ends diem_decoder
