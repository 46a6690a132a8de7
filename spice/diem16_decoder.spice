* =============================================================
* diem16_decoder.spice  4-to-16 row decoder with gated address
* =============================================================
* The enable gates and clamps are those of diem_decoder. Every pull-up
* that is off in power-down is 0.25 long, because pfet_01v8 at 0.15 leaks
* about 80 nA/um at ff, 85 C. While en_wl is low the clamps hold all eight
* gated lines low, the predecoded lines fall and every word line is driven
* low, never floating.
.subckt diem16_decoder addr0 addr1 addr2 addr3 en_wl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl_replica vdd vss

* address inverters
* The true rail is buffered, so the address flip-flop never sees the
* discharged gated line when en_wl opens its gate. The gated line shares
* charge with the inverter's output as it rises, so the pull-ups are wide.
xaddr_n0     addr0_b   addr0     vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ charges a gated line and two predecoder gates
xaddr_p0     addr0_b   addr0     vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ long for standby leakage, raises the gated line
xaddr_tn0    addr0_t   addr0_b   vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ true rail, as strong as the complement
xaddr_tp0    addr0_t   addr0_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ as the complement
xaddr_n1     addr1_b   addr1     vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ charges a gated line and two predecoder gates
xaddr_p1     addr1_b   addr1     vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ long for standby leakage, raises the gated line
xaddr_tn1    addr1_t   addr1_b   vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ true rail, as strong as the complement
xaddr_tp1    addr1_t   addr1_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ as the complement
xaddr_n2     addr2_b   addr2     vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ charges a gated line and two predecoder gates
xaddr_p2     addr2_b   addr2     vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ long for standby leakage, raises the gated line
xaddr_tn2    addr2_t   addr2_b   vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ true rail, as strong as the complement
xaddr_tp2    addr2_t   addr2_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ as the complement
xaddr_n3     addr3_b   addr3     vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ charges a gated line and two predecoder gates
xaddr_p3     addr3_b   addr3     vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ long for standby leakage, raises the gated line
xaddr_tn3    addr3_t   addr3_b   vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ true rail, as strong as the complement
xaddr_tp3    addr3_t   addr3_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ as the complement

* enable inverter
xen_n        en_wl_b   en_wl     vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ opens the gate pull-ups early in the word-line rise
xen_p        en_wl_b   en_wl     vdd       vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6 $ turns 8 clamps on within 60 ps at ss, on in standby

* enable gates
xgate_n0     gated0    en_wl     addr0_t   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p0     gated0    en_wl_b   addr0_t   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long, off with a high address in standby, wide for the rise
xgate_n0_b   gated0_b  en_wl     addr0_b   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p0_b   gated0_b  en_wl_b   addr0_b   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long, off with a high address in standby, wide for the rise
xgate_n1     gated1    en_wl     addr1_t   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p1     gated1    en_wl_b   addr1_t   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long, off with a high address in standby, wide for the rise
xgate_n1_b   gated1_b  en_wl     addr1_b   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p1_b   gated1_b  en_wl_b   addr1_b   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long, off with a high address in standby, wide for the rise
xgate_n2     gated2    en_wl     addr2_t   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p2     gated2    en_wl_b   addr2_t   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long, off with a high address in standby, wide for the rise
xgate_n2_b   gated2_b  en_wl     addr2_b   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p2_b   gated2_b  en_wl_b   addr2_b   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long, off with a high address in standby, wide for the rise
xgate_n3     gated3    en_wl     addr3_t   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p3     gated3    en_wl_b   addr3_t   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long, off with a high address in standby, wide for the rise
xgate_n3_b   gated3_b  en_wl     addr3_b   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising edge before en_wl_b falls
xgate_p3_b   gated3_b  en_wl_b   addr3_b   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long, off with a high address in standby, wide for the rise

* line clamps
xclamp0      gated0    en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls
xclamp0_b    gated0_b  en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls
xclamp1      gated1    en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls
xclamp1_b    gated1_b  en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls
xclamp2      gated2    en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls
xclamp2_b    gated2_b  en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls
xclamp3      gated3    en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls
xclamp3_b    gated3_b  en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls its line low when en_wl falls

* predecoder, addr1:0
xlower_na0   lower0_b  gated0_b  lower0_x  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the inverter gate down
xlower_nb0   lower0_x  gated1_b  vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the inverter gate down
xlower_pa0   lower0_b  gated0_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xlower_pb0   lower0_b  gated1_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xlower_in0   lower0    lower0_b  vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls five row gates down for the word-line fall
xlower_ip0   lower0    lower0_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.25 ad=1.74  as=1.74  pd=12.6 ps=12.6 $ raises five row gates, long for leakage

xlower_na1   lower1_b  gated0    lower1_x  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the inverter gate down
xlower_nb1   lower1_x  gated1_b  vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the inverter gate down
xlower_pa1   lower1_b  gated0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xlower_pb1   lower1_b  gated1_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xlower_in1   lower1    lower1_b  vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls five row gates down for the word-line fall
xlower_ip1   lower1    lower1_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.25 ad=1.74  as=1.74  pd=12.6 ps=12.6 $ raises five row gates, long for leakage

xlower_na2   lower2_b  gated0_b  lower2_x  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the inverter gate down
xlower_nb2   lower2_x  gated1    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the inverter gate down
xlower_pa2   lower2_b  gated0_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xlower_pb2   lower2_b  gated1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xlower_in2   lower2    lower2_b  vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls five row gates down for the word-line fall
xlower_ip2   lower2    lower2_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.25 ad=1.74  as=1.74  pd=12.6 ps=12.6 $ raises five row gates, long for leakage

xlower_na3   lower3_b  gated0    lower3_x  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the inverter gate down
xlower_nb3   lower3_x  gated1    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the inverter gate down
xlower_pa3   lower3_b  gated0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xlower_pb3   lower3_b  gated1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xlower_in3   lower3    lower3_b  vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls five row gates down for the word-line fall
xlower_ip3   lower3    lower3_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.25 ad=1.74  as=1.74  pd=12.6 ps=12.6 $ raises five row gates, long for leakage

* predecoder, addr3:2
xupper_na0   upper0_b  gated2_b  upper0_x  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the inverter gate down
xupper_nb0   upper0_x  gated3_b  vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the inverter gate down
xupper_pa0   upper0_b  gated2_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xupper_pb0   upper0_b  gated3_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xupper_in0   upper0    upper0_b  vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls five row gates down for the word-line fall
xupper_ip0   upper0    upper0_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.25 ad=1.74  as=1.74  pd=12.6 ps=12.6 $ raises five row gates, long for leakage

xupper_na1   upper1_b  gated2    upper1_x  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the inverter gate down
xupper_nb1   upper1_x  gated3_b  vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the inverter gate down
xupper_pa1   upper1_b  gated2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xupper_pb1   upper1_b  gated3_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xupper_in1   upper1    upper1_b  vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls five row gates down for the word-line fall
xupper_ip1   upper1    upper1_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.25 ad=1.74  as=1.74  pd=12.6 ps=12.6 $ raises five row gates, long for leakage

xupper_na2   upper2_b  gated2_b  upper2_x  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the inverter gate down
xupper_nb2   upper2_x  gated3    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the inverter gate down
xupper_pa2   upper2_b  gated2_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xupper_pb2   upper2_b  gated3    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xupper_in2   upper2    upper2_b  vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls five row gates down for the word-line fall
xupper_ip2   upper2    upper2_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.25 ad=1.74  as=1.74  pd=12.6 ps=12.6 $ raises five row gates, long for leakage

xupper_na3   upper3_b  gated2    upper3_x  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the inverter gate down
xupper_nb3   upper3_x  gated3    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the inverter gate down
xupper_pa3   upper3_b  gated2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xupper_pb3   upper3_b  gated3    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ on in standby, so minimum length
xupper_in3   upper3    upper3_b  vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls five row gates down for the word-line fall
xupper_ip3   upper3    upper3_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.25 ad=1.74  as=1.74  pd=12.6 ps=12.6 $ raises five row gates, long for leakage

* row gates
xrow_na0     row0_b    lower0    row0_x    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb0     row0_x    upper0    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa0     row0_b    lower0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb0     row0_b    upper0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na1     row1_b    lower1    row1_x    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb1     row1_x    upper0    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa1     row1_b    lower1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb1     row1_b    upper0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na2     row2_b    lower2    row2_x    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb2     row2_x    upper0    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa2     row2_b    lower2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb2     row2_b    upper0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na3     row3_b    lower3    row3_x    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb3     row3_x    upper0    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa3     row3_b    lower3    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb3     row3_b    upper0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na4     row4_b    lower0    row4_x    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb4     row4_x    upper1    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa4     row4_b    lower0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb4     row4_b    upper1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na5     row5_b    lower1    row5_x    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb5     row5_x    upper1    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa5     row5_b    lower1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb5     row5_b    upper1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na6     row6_b    lower2    row6_x    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb6     row6_x    upper1    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa6     row6_b    lower2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb6     row6_b    upper1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na7     row7_b    lower3    row7_x    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb7     row7_x    upper1    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa7     row7_b    lower3    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb7     row7_b    upper1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na8     row8_b    lower0    row8_x    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb8     row8_x    upper2    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa8     row8_b    lower0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb8     row8_b    upper2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na9     row9_b    lower1    row9_x    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb9     row9_x    upper2    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa9     row9_b    lower1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb9     row9_b    upper2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na10    row10_b   lower2    row10_x   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb10    row10_x   upper2    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa10    row10_b   lower2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb10    row10_b   upper2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na11    row11_b   lower3    row11_x   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb11    row11_x   upper2    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa11    row11_b   lower3    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb11    row11_b   upper2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na12    row12_b   lower0    row12_x   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb12    row12_x   upper3    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa12    row12_b   lower0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb12    row12_b   upper3    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na13    row13_b   lower1    row13_x   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb13    row13_x   upper3    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa13    row13_b   lower1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb13    row13_b   upper3    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na14    row14_b   lower2    row14_x   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb14    row14_x   upper3    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa14    row14_b   lower2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb14    row14_b   upper3    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

xrow_na15    row15_b   lower3    row15_x   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ two in series, pulls the driver gate down
xrow_nb15    row15_x   upper3    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ two in series, pulls the driver gate down
xrow_pa15    row15_b   lower3    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall
xrow_pb15    row15_b   upper3    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in standby, raises the driver gate for the fall

* replica row
* The chain's sense section starts from this row's line, so that sae
* follows the word line through the same predecoded lines and row gate.
* Each input of its NAND is four parallel devices on the four
* lines of one predecoder, one of which rises in each access, so the row
* fires whatever the address. To the predecoded lines it is a fifth row.
xrep_na0     rep_b     lower0    rep_x     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ as a row gate
xrep_na1     rep_b     lower1    rep_x     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ as a row gate
xrep_na2     rep_b     lower2    rep_x     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ as a row gate
xrep_na3     rep_b     lower3    rep_x     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.217 pd=3.58 ps=1.79 $ as a row gate
xrep_nb0     rep_x     upper0    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ as a row gate
xrep_nb1     rep_x     upper1    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ as a row gate
xrep_nb2     rep_x     upper2    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ as a row gate
xrep_nb3     rep_x     upper3    vss       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.217 as=0.435 pd=1.79 ps=3.58 $ as a row gate
xrep_pl0     rep_b     lower0    rep_l0    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ four in series, on while the lines are low
xrep_pl1     rep_l0    lower1    rep_l1    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ four in series, on while the lines are low
xrep_pl2     rep_l1    lower2    rep_l2    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ four in series, on while the lines are low
xrep_pl3     rep_l2    lower3    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ four in series, on while the lines are low
xrep_pu0     rep_b     upper0    rep_u0    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ four in series, on while the lines are low
xrep_pu1     rep_u0    upper1    rep_u1    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ four in series, on while the lines are low
xrep_pu2     rep_u1    upper2    rep_u2    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ four in series, on while the lines are low
xrep_pu3     rep_u2    upper3    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ four in series, on while the lines are low

* word-line drivers
xdrive_n0    wl0       row0_b    vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p0    wl0       row0_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n1    wl1       row1_b    vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p1    wl1       row1_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n2    wl2       row2_b    vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p2    wl2       row2_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n3    wl3       row3_b    vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p3    wl3       row3_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n4    wl4       row4_b    vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p4    wl4       row4_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n5    wl5       row5_b    vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p5    wl5       row5_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n6    wl6       row6_b    vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p6    wl6       row6_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n7    wl7       row7_b    vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p7    wl7       row7_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n8    wl8       row8_b    vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p8    wl8       row8_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n9    wl9       row9_b    vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p9    wl9       row9_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n10   wl10      row10_b   vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p10   wl10      row10_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n11   wl11      row11_b   vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p11   wl11      row11_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n12   wl12      row12_b   vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p12   wl12      row12_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n13   wl13      row13_b   vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p13   wl13      row13_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n14   wl14      row14_b   vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p14   wl14      row14_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage
xdrive_n15   wl15      row15_b   vss       vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ word-line fall, 0.43 ns from en_wl at ss
xdrive_p15   wl15      row15_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ 32 access gates and their wire, long for leakage

* replica driver
* The replica line carries only its wire and the chain's sense stage, so it
* rises ahead of the word lines by the drivers' latency, and sae's path
* starts that far ahead of the word line while still following the
* predecoded lines and the row gate.
xdrive_n_rep wl_replica rep_b    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the line low between accesses
xdrive_p_rep wl_replica rep_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ a quarter of a row driver for under a tenth of its load, long for leakage

* ------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------
* Each net's planned length times the extracted capacitance per um of its
* layer (make wire-cap: li1 0.126, metal1 0.147 fF/um). The group goes
* when the decoder is drawn, because LVS refuses ideal elements.
cw_gated0    gated0    vss  1.47f $ 10 um metal1, to two predecoder gates
cw_gated0_b  gated0_b  vss  1.47f $ 10 um metal1, to two predecoder gates
cw_gated1    gated1    vss  1.47f $ 10 um metal1, to two predecoder gates
cw_gated1_b  gated1_b  vss  1.47f $ 10 um metal1, to two predecoder gates
cw_gated2    gated2    vss  1.47f $ 10 um metal1, to two predecoder gates
cw_gated2_b  gated2_b  vss  1.47f $ 10 um metal1, to two predecoder gates
cw_gated3    gated3    vss  1.47f $ 10 um metal1, to two predecoder gates
cw_gated3_b  gated3_b  vss  1.47f $ 10 um metal1, to two predecoder gates
cw_addr0_t   addr0_t   vss  0.50f $ 4 um li1, inverter to its gate
cw_addr0_b   addr0_b   vss  0.50f $ 4 um li1, inverter to its gate
cw_addr1_t   addr1_t   vss  0.50f $ 4 um li1, inverter to its gate
cw_addr1_b   addr1_b   vss  0.50f $ 4 um li1, inverter to its gate
cw_addr2_t   addr2_t   vss  0.50f $ 4 um li1, inverter to its gate
cw_addr2_b   addr2_b   vss  0.50f $ 4 um li1, inverter to its gate
cw_addr3_t   addr3_t   vss  0.50f $ 4 um li1, inverter to its gate
cw_addr3_b   addr3_b   vss  0.50f $ 4 um li1, inverter to its gate
cw_en_wl     en_wl     vss  2.35f $ 16 um metal1, along the eight gates
cw_en_wl_b   en_wl_b   vss  2.35f $ 16 um metal1, along the gates and clamps
cw_lower0    lower0    vss  7.94f $ 54 um metal1, past sixteen rows
cw_lower1    lower1    vss  7.94f $ 54 um metal1, past sixteen rows
cw_lower2    lower2    vss  7.94f $ 54 um metal1, past sixteen rows
cw_lower3    lower3    vss  7.94f $ 54 um metal1, past sixteen rows
cw_upper0    upper0    vss  7.94f $ 54 um metal1, past sixteen rows
cw_upper1    upper1    vss  7.94f $ 54 um metal1, past sixteen rows
cw_upper2    upper2    vss  7.94f $ 54 um metal1, past sixteen rows
cw_upper3    upper3    vss  7.94f $ 54 um metal1, past sixteen rows
cw_lower0_b  lower0_b  vss  0.25f $ 2 um li1, NAND2 to inverter
cw_lower0_x  lower0_x  vss  0.13f $ 1 um li1, inside the stack
cw_lower1_b  lower1_b  vss  0.25f $ 2 um li1, NAND2 to inverter
cw_lower1_x  lower1_x  vss  0.13f $ 1 um li1, inside the stack
cw_lower2_b  lower2_b  vss  0.25f $ 2 um li1, NAND2 to inverter
cw_lower2_x  lower2_x  vss  0.13f $ 1 um li1, inside the stack
cw_lower3_b  lower3_b  vss  0.25f $ 2 um li1, NAND2 to inverter
cw_lower3_x  lower3_x  vss  0.13f $ 1 um li1, inside the stack
cw_upper0_b  upper0_b  vss  0.25f $ 2 um li1, NAND2 to inverter
cw_upper0_x  upper0_x  vss  0.13f $ 1 um li1, inside the stack
cw_upper1_b  upper1_b  vss  0.25f $ 2 um li1, NAND2 to inverter
cw_upper1_x  upper1_x  vss  0.13f $ 1 um li1, inside the stack
cw_upper2_b  upper2_b  vss  0.25f $ 2 um li1, NAND2 to inverter
cw_upper2_x  upper2_x  vss  0.13f $ 1 um li1, inside the stack
cw_upper3_b  upper3_b  vss  0.25f $ 2 um li1, NAND2 to inverter
cw_upper3_x  upper3_x  vss  0.13f $ 1 um li1, inside the stack
cw_row0_b    row0_b    vss  0.38f $ 3 um li1, NAND2 to driver
cw_row1_b    row1_b    vss  0.38f $ 3 um li1, NAND2 to driver
cw_row2_b    row2_b    vss  0.38f $ 3 um li1, NAND2 to driver
cw_row3_b    row3_b    vss  0.38f $ 3 um li1, NAND2 to driver
cw_row4_b    row4_b    vss  0.38f $ 3 um li1, NAND2 to driver
cw_row5_b    row5_b    vss  0.38f $ 3 um li1, NAND2 to driver
cw_row6_b    row6_b    vss  0.38f $ 3 um li1, NAND2 to driver
cw_row7_b    row7_b    vss  0.38f $ 3 um li1, NAND2 to driver
cw_row8_b    row8_b    vss  0.38f $ 3 um li1, NAND2 to driver
cw_row9_b    row9_b    vss  0.38f $ 3 um li1, NAND2 to driver
cw_row10_b   row10_b   vss  0.38f $ 3 um li1, NAND2 to driver
cw_row11_b   row11_b   vss  0.38f $ 3 um li1, NAND2 to driver
cw_row12_b   row12_b   vss  0.38f $ 3 um li1, NAND2 to driver
cw_row13_b   row13_b   vss  0.38f $ 3 um li1, NAND2 to driver
cw_row14_b   row14_b   vss  0.38f $ 3 um li1, NAND2 to driver
cw_row15_b   row15_b   vss  0.38f $ 3 um li1, NAND2 to driver
cw_row0_x    row0_x    vss  0.13f $ 1 um li1, inside the stack
cw_row1_x    row1_x    vss  0.13f $ 1 um li1, inside the stack
cw_row2_x    row2_x    vss  0.13f $ 1 um li1, inside the stack
cw_row3_x    row3_x    vss  0.13f $ 1 um li1, inside the stack
cw_row4_x    row4_x    vss  0.13f $ 1 um li1, inside the stack
cw_row5_x    row5_x    vss  0.13f $ 1 um li1, inside the stack
cw_row6_x    row6_x    vss  0.13f $ 1 um li1, inside the stack
cw_row7_x    row7_x    vss  0.13f $ 1 um li1, inside the stack
cw_row8_x    row8_x    vss  0.13f $ 1 um li1, inside the stack
cw_row9_x    row9_x    vss  0.13f $ 1 um li1, inside the stack
cw_row10_x   row10_x   vss  0.13f $ 1 um li1, inside the stack
cw_row11_x   row11_x   vss  0.13f $ 1 um li1, inside the stack
cw_row12_x   row12_x   vss  0.13f $ 1 um li1, inside the stack
cw_row13_x   row13_x   vss  0.13f $ 1 um li1, inside the stack
cw_row14_x   row14_x   vss  0.13f $ 1 um li1, inside the stack
cw_row15_x   row15_x   vss  0.13f $ 1 um li1, inside the stack
cw_rep_b     rep_b     vss   0.38f $ 3 um li1, NAND2 to driver
cw_rep_x     rep_x     vss   0.13f $ 1 um li1, inside the stack
cw_rep_l0    rep_l0    vss   0.13f $ 1 um li1, inside the stack
cw_rep_l1    rep_l1    vss   0.13f $ 1 um li1, inside the stack
cw_rep_l2    rep_l2    vss   0.13f $ 1 um li1, inside the stack
cw_rep_u0    rep_u0    vss   0.13f $ 1 um li1, inside the stack
cw_rep_u1    rep_u1    vss   0.13f $ 1 um li1, inside the stack
cw_rep_u2    rep_u2    vss   0.13f $ 1 um li1, inside the stack
cw_replica   wl_replica vss  0.74f $ 5 um metal1, to the chain's sense stage
.ends diem16_decoder
