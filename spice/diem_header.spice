* =============================================================
* diem_header.spice  array supply switch and retention clamp
* =============================================================
* sleep drives the switch gate directly, so no inverter is needed. The
* clamp is a diode from vdd and carries no current while the switch holds
* vdda at vdd.
.subckt diem_header sleep vdd vdda vss

* supply switch
xswitch  vdda  sleep  vdd  vdd  sky130_fd_pr__pfet_01v8 w=40   l=0.25 ad=11.6  as=11.6  pd=80.6 ps=80.6 $ write droop 9 to 23 mV with the decap, wake within 1.6 ns; long for its off current

* retention clamp
xclamp   vdda  vdda   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 0.90 V at sf, -40 C and 1.53 V at ff, 85 C: above the retention voltage cold, under 1.68 V hot

* vdda decoupling
xdecap   vss   vdda   vss  vss  sky130_fd_pr__nfet_01v8 w=10   l=10   ad=2.9   as=2.9   pd=20.6 ps=20.6 $ about 0.85 pF of gate, carries the write charge while the switch responds

.ends diem_header
