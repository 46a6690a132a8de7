DIEM16 header: retention level, wake-up and write droop
* =============================================================
* header.sp  array supply header with the array's vdda load
* =============================================================
.include $ROOT/spice/diem16_array.spice

* -------------------------------------------------------------
* Supplies
* -------------------------------------------------------------
* The header has a source of its own, so that its current is the array's
* share of the supply.
vdd_hdr  vdd_hdr  0 {vdd}
vdd_drv  vdd_drv  0 {vdd}

* -------------------------------------------------------------
* Header and array
* -------------------------------------------------------------
* sleep is high from the start, so every operating point below is the
* retention point, and falls at 5 ns for the wake-up.
v_sleep  sleep_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xsleep   sleep_in 0 0 vdd_drv vdd_drv sleep sky130_fd_sc_hd__buf_2
xheader  sleep vdd_hdr vdda 0 diem_header

* Row 0 holds ones so that the write at 50 ns flips all 16 of its cells.
* Word lines 1 to 15 stay low and the blb lines high, each group on one
* kit buffer.
v_wl0    wl0_in   0 pwl(0 0 50.5n 0 50.6n {vdd} 51.5n {vdd} 51.6n 0)
v_bl     bl_in    0 pwl(0 {vdd} 50n {vdd} 50.1n 0 52.5n 0 52.6n {vdd})
xwl0     wl0_in   0 0 vdd_drv vdd_drv wl0 sky130_fd_sc_hd__buf_8
xwl_low  0        0 0 vdd_drv vdd_drv wl_low sky130_fd_sc_hd__buf_2
xbl      bl_in    0 0 vdd_drv vdd_drv bl sky130_fd_sc_hd__buf_8
xblb     vdd_drv  0 0 vdd_drv vdd_drv blb sky130_fd_sc_hd__buf_8
xarray   wl0 wl_low wl_low wl_low wl_low wl_low wl_low wl_low
+        wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low
+        bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl
+        blb blb blb blb blb blb blb blb blb blb blb blb blb blb blb blb
+        vdda 0 diem16_array

* Row 0 all ones, the other rows a checkerboard with q high where
* row + column is even. High nodes start at 0.55 vdd, above the cells'
* trip point with vdda at vdd and not far above any retention level: 1 V
* inverted every cell with vdda at 0.73 V, and 0.5 V and 0.8 V left cells
* balanced between states with vdda at vdd.
.nodeset v(xarray.xr0c0_q)={0.55*vdd} v(xarray.xr0c0_qb)=0  v(xarray.xr0c1_q)={0.55*vdd} v(xarray.xr0c1_qb)=0  v(xarray.xr0c2_q)={0.55*vdd} v(xarray.xr0c2_qb)=0  v(xarray.xr0c3_q)={0.55*vdd} v(xarray.xr0c3_qb)=0
+        v(xarray.xr0c4_q)={0.55*vdd} v(xarray.xr0c4_qb)=0  v(xarray.xr0c5_q)={0.55*vdd} v(xarray.xr0c5_qb)=0  v(xarray.xr0c6_q)={0.55*vdd} v(xarray.xr0c6_qb)=0  v(xarray.xr0c7_q)={0.55*vdd} v(xarray.xr0c7_qb)=0
+        v(xarray.xr0c8_q)={0.55*vdd} v(xarray.xr0c8_qb)=0  v(xarray.xr0c9_q)={0.55*vdd} v(xarray.xr0c9_qb)=0  v(xarray.xr0c10_q)={0.55*vdd} v(xarray.xr0c10_qb)=0  v(xarray.xr0c11_q)={0.55*vdd} v(xarray.xr0c11_qb)=0
+        v(xarray.xr0c12_q)={0.55*vdd} v(xarray.xr0c12_qb)=0  v(xarray.xr0c13_q)={0.55*vdd} v(xarray.xr0c13_qb)=0  v(xarray.xr0c14_q)={0.55*vdd} v(xarray.xr0c14_qb)=0  v(xarray.xr0c15_q)={0.55*vdd} v(xarray.xr0c15_qb)=0
.nodeset v(xarray.xr1c0_q)=0 v(xarray.xr1c0_qb)={0.55*vdd}  v(xarray.xr1c1_q)={0.55*vdd} v(xarray.xr1c1_qb)=0  v(xarray.xr1c2_q)=0 v(xarray.xr1c2_qb)={0.55*vdd}  v(xarray.xr1c3_q)={0.55*vdd} v(xarray.xr1c3_qb)=0
+        v(xarray.xr1c4_q)=0 v(xarray.xr1c4_qb)={0.55*vdd}  v(xarray.xr1c5_q)={0.55*vdd} v(xarray.xr1c5_qb)=0  v(xarray.xr1c6_q)=0 v(xarray.xr1c6_qb)={0.55*vdd}  v(xarray.xr1c7_q)={0.55*vdd} v(xarray.xr1c7_qb)=0
+        v(xarray.xr1c8_q)=0 v(xarray.xr1c8_qb)={0.55*vdd}  v(xarray.xr1c9_q)={0.55*vdd} v(xarray.xr1c9_qb)=0  v(xarray.xr1c10_q)=0 v(xarray.xr1c10_qb)={0.55*vdd}  v(xarray.xr1c11_q)={0.55*vdd} v(xarray.xr1c11_qb)=0
+        v(xarray.xr1c12_q)=0 v(xarray.xr1c12_qb)={0.55*vdd}  v(xarray.xr1c13_q)={0.55*vdd} v(xarray.xr1c13_qb)=0  v(xarray.xr1c14_q)=0 v(xarray.xr1c14_qb)={0.55*vdd}  v(xarray.xr1c15_q)={0.55*vdd} v(xarray.xr1c15_qb)=0
.nodeset v(xarray.xr2c0_q)={0.55*vdd} v(xarray.xr2c0_qb)=0  v(xarray.xr2c1_q)=0 v(xarray.xr2c1_qb)={0.55*vdd}  v(xarray.xr2c2_q)={0.55*vdd} v(xarray.xr2c2_qb)=0  v(xarray.xr2c3_q)=0 v(xarray.xr2c3_qb)={0.55*vdd}
+        v(xarray.xr2c4_q)={0.55*vdd} v(xarray.xr2c4_qb)=0  v(xarray.xr2c5_q)=0 v(xarray.xr2c5_qb)={0.55*vdd}  v(xarray.xr2c6_q)={0.55*vdd} v(xarray.xr2c6_qb)=0  v(xarray.xr2c7_q)=0 v(xarray.xr2c7_qb)={0.55*vdd}
+        v(xarray.xr2c8_q)={0.55*vdd} v(xarray.xr2c8_qb)=0  v(xarray.xr2c9_q)=0 v(xarray.xr2c9_qb)={0.55*vdd}  v(xarray.xr2c10_q)={0.55*vdd} v(xarray.xr2c10_qb)=0  v(xarray.xr2c11_q)=0 v(xarray.xr2c11_qb)={0.55*vdd}
+        v(xarray.xr2c12_q)={0.55*vdd} v(xarray.xr2c12_qb)=0  v(xarray.xr2c13_q)=0 v(xarray.xr2c13_qb)={0.55*vdd}  v(xarray.xr2c14_q)={0.55*vdd} v(xarray.xr2c14_qb)=0  v(xarray.xr2c15_q)=0 v(xarray.xr2c15_qb)={0.55*vdd}
.nodeset v(xarray.xr3c0_q)=0 v(xarray.xr3c0_qb)={0.55*vdd}  v(xarray.xr3c1_q)={0.55*vdd} v(xarray.xr3c1_qb)=0  v(xarray.xr3c2_q)=0 v(xarray.xr3c2_qb)={0.55*vdd}  v(xarray.xr3c3_q)={0.55*vdd} v(xarray.xr3c3_qb)=0
+        v(xarray.xr3c4_q)=0 v(xarray.xr3c4_qb)={0.55*vdd}  v(xarray.xr3c5_q)={0.55*vdd} v(xarray.xr3c5_qb)=0  v(xarray.xr3c6_q)=0 v(xarray.xr3c6_qb)={0.55*vdd}  v(xarray.xr3c7_q)={0.55*vdd} v(xarray.xr3c7_qb)=0
+        v(xarray.xr3c8_q)=0 v(xarray.xr3c8_qb)={0.55*vdd}  v(xarray.xr3c9_q)={0.55*vdd} v(xarray.xr3c9_qb)=0  v(xarray.xr3c10_q)=0 v(xarray.xr3c10_qb)={0.55*vdd}  v(xarray.xr3c11_q)={0.55*vdd} v(xarray.xr3c11_qb)=0
+        v(xarray.xr3c12_q)=0 v(xarray.xr3c12_qb)={0.55*vdd}  v(xarray.xr3c13_q)={0.55*vdd} v(xarray.xr3c13_qb)=0  v(xarray.xr3c14_q)=0 v(xarray.xr3c14_qb)={0.55*vdd}  v(xarray.xr3c15_q)={0.55*vdd} v(xarray.xr3c15_qb)=0
.nodeset v(xarray.xr4c0_q)={0.55*vdd} v(xarray.xr4c0_qb)=0  v(xarray.xr4c1_q)=0 v(xarray.xr4c1_qb)={0.55*vdd}  v(xarray.xr4c2_q)={0.55*vdd} v(xarray.xr4c2_qb)=0  v(xarray.xr4c3_q)=0 v(xarray.xr4c3_qb)={0.55*vdd}
+        v(xarray.xr4c4_q)={0.55*vdd} v(xarray.xr4c4_qb)=0  v(xarray.xr4c5_q)=0 v(xarray.xr4c5_qb)={0.55*vdd}  v(xarray.xr4c6_q)={0.55*vdd} v(xarray.xr4c6_qb)=0  v(xarray.xr4c7_q)=0 v(xarray.xr4c7_qb)={0.55*vdd}
+        v(xarray.xr4c8_q)={0.55*vdd} v(xarray.xr4c8_qb)=0  v(xarray.xr4c9_q)=0 v(xarray.xr4c9_qb)={0.55*vdd}  v(xarray.xr4c10_q)={0.55*vdd} v(xarray.xr4c10_qb)=0  v(xarray.xr4c11_q)=0 v(xarray.xr4c11_qb)={0.55*vdd}
+        v(xarray.xr4c12_q)={0.55*vdd} v(xarray.xr4c12_qb)=0  v(xarray.xr4c13_q)=0 v(xarray.xr4c13_qb)={0.55*vdd}  v(xarray.xr4c14_q)={0.55*vdd} v(xarray.xr4c14_qb)=0  v(xarray.xr4c15_q)=0 v(xarray.xr4c15_qb)={0.55*vdd}
.nodeset v(xarray.xr5c0_q)=0 v(xarray.xr5c0_qb)={0.55*vdd}  v(xarray.xr5c1_q)={0.55*vdd} v(xarray.xr5c1_qb)=0  v(xarray.xr5c2_q)=0 v(xarray.xr5c2_qb)={0.55*vdd}  v(xarray.xr5c3_q)={0.55*vdd} v(xarray.xr5c3_qb)=0
+        v(xarray.xr5c4_q)=0 v(xarray.xr5c4_qb)={0.55*vdd}  v(xarray.xr5c5_q)={0.55*vdd} v(xarray.xr5c5_qb)=0  v(xarray.xr5c6_q)=0 v(xarray.xr5c6_qb)={0.55*vdd}  v(xarray.xr5c7_q)={0.55*vdd} v(xarray.xr5c7_qb)=0
+        v(xarray.xr5c8_q)=0 v(xarray.xr5c8_qb)={0.55*vdd}  v(xarray.xr5c9_q)={0.55*vdd} v(xarray.xr5c9_qb)=0  v(xarray.xr5c10_q)=0 v(xarray.xr5c10_qb)={0.55*vdd}  v(xarray.xr5c11_q)={0.55*vdd} v(xarray.xr5c11_qb)=0
+        v(xarray.xr5c12_q)=0 v(xarray.xr5c12_qb)={0.55*vdd}  v(xarray.xr5c13_q)={0.55*vdd} v(xarray.xr5c13_qb)=0  v(xarray.xr5c14_q)=0 v(xarray.xr5c14_qb)={0.55*vdd}  v(xarray.xr5c15_q)={0.55*vdd} v(xarray.xr5c15_qb)=0
.nodeset v(xarray.xr6c0_q)={0.55*vdd} v(xarray.xr6c0_qb)=0  v(xarray.xr6c1_q)=0 v(xarray.xr6c1_qb)={0.55*vdd}  v(xarray.xr6c2_q)={0.55*vdd} v(xarray.xr6c2_qb)=0  v(xarray.xr6c3_q)=0 v(xarray.xr6c3_qb)={0.55*vdd}
+        v(xarray.xr6c4_q)={0.55*vdd} v(xarray.xr6c4_qb)=0  v(xarray.xr6c5_q)=0 v(xarray.xr6c5_qb)={0.55*vdd}  v(xarray.xr6c6_q)={0.55*vdd} v(xarray.xr6c6_qb)=0  v(xarray.xr6c7_q)=0 v(xarray.xr6c7_qb)={0.55*vdd}
+        v(xarray.xr6c8_q)={0.55*vdd} v(xarray.xr6c8_qb)=0  v(xarray.xr6c9_q)=0 v(xarray.xr6c9_qb)={0.55*vdd}  v(xarray.xr6c10_q)={0.55*vdd} v(xarray.xr6c10_qb)=0  v(xarray.xr6c11_q)=0 v(xarray.xr6c11_qb)={0.55*vdd}
+        v(xarray.xr6c12_q)={0.55*vdd} v(xarray.xr6c12_qb)=0  v(xarray.xr6c13_q)=0 v(xarray.xr6c13_qb)={0.55*vdd}  v(xarray.xr6c14_q)={0.55*vdd} v(xarray.xr6c14_qb)=0  v(xarray.xr6c15_q)=0 v(xarray.xr6c15_qb)={0.55*vdd}
.nodeset v(xarray.xr7c0_q)=0 v(xarray.xr7c0_qb)={0.55*vdd}  v(xarray.xr7c1_q)={0.55*vdd} v(xarray.xr7c1_qb)=0  v(xarray.xr7c2_q)=0 v(xarray.xr7c2_qb)={0.55*vdd}  v(xarray.xr7c3_q)={0.55*vdd} v(xarray.xr7c3_qb)=0
+        v(xarray.xr7c4_q)=0 v(xarray.xr7c4_qb)={0.55*vdd}  v(xarray.xr7c5_q)={0.55*vdd} v(xarray.xr7c5_qb)=0  v(xarray.xr7c6_q)=0 v(xarray.xr7c6_qb)={0.55*vdd}  v(xarray.xr7c7_q)={0.55*vdd} v(xarray.xr7c7_qb)=0
+        v(xarray.xr7c8_q)=0 v(xarray.xr7c8_qb)={0.55*vdd}  v(xarray.xr7c9_q)={0.55*vdd} v(xarray.xr7c9_qb)=0  v(xarray.xr7c10_q)=0 v(xarray.xr7c10_qb)={0.55*vdd}  v(xarray.xr7c11_q)={0.55*vdd} v(xarray.xr7c11_qb)=0
+        v(xarray.xr7c12_q)=0 v(xarray.xr7c12_qb)={0.55*vdd}  v(xarray.xr7c13_q)={0.55*vdd} v(xarray.xr7c13_qb)=0  v(xarray.xr7c14_q)=0 v(xarray.xr7c14_qb)={0.55*vdd}  v(xarray.xr7c15_q)={0.55*vdd} v(xarray.xr7c15_qb)=0
.nodeset v(xarray.xr8c0_q)={0.55*vdd} v(xarray.xr8c0_qb)=0  v(xarray.xr8c1_q)=0 v(xarray.xr8c1_qb)={0.55*vdd}  v(xarray.xr8c2_q)={0.55*vdd} v(xarray.xr8c2_qb)=0  v(xarray.xr8c3_q)=0 v(xarray.xr8c3_qb)={0.55*vdd}
+        v(xarray.xr8c4_q)={0.55*vdd} v(xarray.xr8c4_qb)=0  v(xarray.xr8c5_q)=0 v(xarray.xr8c5_qb)={0.55*vdd}  v(xarray.xr8c6_q)={0.55*vdd} v(xarray.xr8c6_qb)=0  v(xarray.xr8c7_q)=0 v(xarray.xr8c7_qb)={0.55*vdd}
+        v(xarray.xr8c8_q)={0.55*vdd} v(xarray.xr8c8_qb)=0  v(xarray.xr8c9_q)=0 v(xarray.xr8c9_qb)={0.55*vdd}  v(xarray.xr8c10_q)={0.55*vdd} v(xarray.xr8c10_qb)=0  v(xarray.xr8c11_q)=0 v(xarray.xr8c11_qb)={0.55*vdd}
+        v(xarray.xr8c12_q)={0.55*vdd} v(xarray.xr8c12_qb)=0  v(xarray.xr8c13_q)=0 v(xarray.xr8c13_qb)={0.55*vdd}  v(xarray.xr8c14_q)={0.55*vdd} v(xarray.xr8c14_qb)=0  v(xarray.xr8c15_q)=0 v(xarray.xr8c15_qb)={0.55*vdd}
.nodeset v(xarray.xr9c0_q)=0 v(xarray.xr9c0_qb)={0.55*vdd}  v(xarray.xr9c1_q)={0.55*vdd} v(xarray.xr9c1_qb)=0  v(xarray.xr9c2_q)=0 v(xarray.xr9c2_qb)={0.55*vdd}  v(xarray.xr9c3_q)={0.55*vdd} v(xarray.xr9c3_qb)=0
+        v(xarray.xr9c4_q)=0 v(xarray.xr9c4_qb)={0.55*vdd}  v(xarray.xr9c5_q)={0.55*vdd} v(xarray.xr9c5_qb)=0  v(xarray.xr9c6_q)=0 v(xarray.xr9c6_qb)={0.55*vdd}  v(xarray.xr9c7_q)={0.55*vdd} v(xarray.xr9c7_qb)=0
+        v(xarray.xr9c8_q)=0 v(xarray.xr9c8_qb)={0.55*vdd}  v(xarray.xr9c9_q)={0.55*vdd} v(xarray.xr9c9_qb)=0  v(xarray.xr9c10_q)=0 v(xarray.xr9c10_qb)={0.55*vdd}  v(xarray.xr9c11_q)={0.55*vdd} v(xarray.xr9c11_qb)=0
+        v(xarray.xr9c12_q)=0 v(xarray.xr9c12_qb)={0.55*vdd}  v(xarray.xr9c13_q)={0.55*vdd} v(xarray.xr9c13_qb)=0  v(xarray.xr9c14_q)=0 v(xarray.xr9c14_qb)={0.55*vdd}  v(xarray.xr9c15_q)={0.55*vdd} v(xarray.xr9c15_qb)=0
.nodeset v(xarray.xr10c0_q)={0.55*vdd} v(xarray.xr10c0_qb)=0  v(xarray.xr10c1_q)=0 v(xarray.xr10c1_qb)={0.55*vdd}  v(xarray.xr10c2_q)={0.55*vdd} v(xarray.xr10c2_qb)=0  v(xarray.xr10c3_q)=0 v(xarray.xr10c3_qb)={0.55*vdd}
+        v(xarray.xr10c4_q)={0.55*vdd} v(xarray.xr10c4_qb)=0  v(xarray.xr10c5_q)=0 v(xarray.xr10c5_qb)={0.55*vdd}  v(xarray.xr10c6_q)={0.55*vdd} v(xarray.xr10c6_qb)=0  v(xarray.xr10c7_q)=0 v(xarray.xr10c7_qb)={0.55*vdd}
+        v(xarray.xr10c8_q)={0.55*vdd} v(xarray.xr10c8_qb)=0  v(xarray.xr10c9_q)=0 v(xarray.xr10c9_qb)={0.55*vdd}  v(xarray.xr10c10_q)={0.55*vdd} v(xarray.xr10c10_qb)=0  v(xarray.xr10c11_q)=0 v(xarray.xr10c11_qb)={0.55*vdd}
+        v(xarray.xr10c12_q)={0.55*vdd} v(xarray.xr10c12_qb)=0  v(xarray.xr10c13_q)=0 v(xarray.xr10c13_qb)={0.55*vdd}  v(xarray.xr10c14_q)={0.55*vdd} v(xarray.xr10c14_qb)=0  v(xarray.xr10c15_q)=0 v(xarray.xr10c15_qb)={0.55*vdd}
.nodeset v(xarray.xr11c0_q)=0 v(xarray.xr11c0_qb)={0.55*vdd}  v(xarray.xr11c1_q)={0.55*vdd} v(xarray.xr11c1_qb)=0  v(xarray.xr11c2_q)=0 v(xarray.xr11c2_qb)={0.55*vdd}  v(xarray.xr11c3_q)={0.55*vdd} v(xarray.xr11c3_qb)=0
+        v(xarray.xr11c4_q)=0 v(xarray.xr11c4_qb)={0.55*vdd}  v(xarray.xr11c5_q)={0.55*vdd} v(xarray.xr11c5_qb)=0  v(xarray.xr11c6_q)=0 v(xarray.xr11c6_qb)={0.55*vdd}  v(xarray.xr11c7_q)={0.55*vdd} v(xarray.xr11c7_qb)=0
+        v(xarray.xr11c8_q)=0 v(xarray.xr11c8_qb)={0.55*vdd}  v(xarray.xr11c9_q)={0.55*vdd} v(xarray.xr11c9_qb)=0  v(xarray.xr11c10_q)=0 v(xarray.xr11c10_qb)={0.55*vdd}  v(xarray.xr11c11_q)={0.55*vdd} v(xarray.xr11c11_qb)=0
+        v(xarray.xr11c12_q)=0 v(xarray.xr11c12_qb)={0.55*vdd}  v(xarray.xr11c13_q)={0.55*vdd} v(xarray.xr11c13_qb)=0  v(xarray.xr11c14_q)=0 v(xarray.xr11c14_qb)={0.55*vdd}  v(xarray.xr11c15_q)={0.55*vdd} v(xarray.xr11c15_qb)=0
.nodeset v(xarray.xr12c0_q)={0.55*vdd} v(xarray.xr12c0_qb)=0  v(xarray.xr12c1_q)=0 v(xarray.xr12c1_qb)={0.55*vdd}  v(xarray.xr12c2_q)={0.55*vdd} v(xarray.xr12c2_qb)=0  v(xarray.xr12c3_q)=0 v(xarray.xr12c3_qb)={0.55*vdd}
+        v(xarray.xr12c4_q)={0.55*vdd} v(xarray.xr12c4_qb)=0  v(xarray.xr12c5_q)=0 v(xarray.xr12c5_qb)={0.55*vdd}  v(xarray.xr12c6_q)={0.55*vdd} v(xarray.xr12c6_qb)=0  v(xarray.xr12c7_q)=0 v(xarray.xr12c7_qb)={0.55*vdd}
+        v(xarray.xr12c8_q)={0.55*vdd} v(xarray.xr12c8_qb)=0  v(xarray.xr12c9_q)=0 v(xarray.xr12c9_qb)={0.55*vdd}  v(xarray.xr12c10_q)={0.55*vdd} v(xarray.xr12c10_qb)=0  v(xarray.xr12c11_q)=0 v(xarray.xr12c11_qb)={0.55*vdd}
+        v(xarray.xr12c12_q)={0.55*vdd} v(xarray.xr12c12_qb)=0  v(xarray.xr12c13_q)=0 v(xarray.xr12c13_qb)={0.55*vdd}  v(xarray.xr12c14_q)={0.55*vdd} v(xarray.xr12c14_qb)=0  v(xarray.xr12c15_q)=0 v(xarray.xr12c15_qb)={0.55*vdd}
.nodeset v(xarray.xr13c0_q)=0 v(xarray.xr13c0_qb)={0.55*vdd}  v(xarray.xr13c1_q)={0.55*vdd} v(xarray.xr13c1_qb)=0  v(xarray.xr13c2_q)=0 v(xarray.xr13c2_qb)={0.55*vdd}  v(xarray.xr13c3_q)={0.55*vdd} v(xarray.xr13c3_qb)=0
+        v(xarray.xr13c4_q)=0 v(xarray.xr13c4_qb)={0.55*vdd}  v(xarray.xr13c5_q)={0.55*vdd} v(xarray.xr13c5_qb)=0  v(xarray.xr13c6_q)=0 v(xarray.xr13c6_qb)={0.55*vdd}  v(xarray.xr13c7_q)={0.55*vdd} v(xarray.xr13c7_qb)=0
+        v(xarray.xr13c8_q)=0 v(xarray.xr13c8_qb)={0.55*vdd}  v(xarray.xr13c9_q)={0.55*vdd} v(xarray.xr13c9_qb)=0  v(xarray.xr13c10_q)=0 v(xarray.xr13c10_qb)={0.55*vdd}  v(xarray.xr13c11_q)={0.55*vdd} v(xarray.xr13c11_qb)=0
+        v(xarray.xr13c12_q)=0 v(xarray.xr13c12_qb)={0.55*vdd}  v(xarray.xr13c13_q)={0.55*vdd} v(xarray.xr13c13_qb)=0  v(xarray.xr13c14_q)=0 v(xarray.xr13c14_qb)={0.55*vdd}  v(xarray.xr13c15_q)={0.55*vdd} v(xarray.xr13c15_qb)=0
.nodeset v(xarray.xr14c0_q)={0.55*vdd} v(xarray.xr14c0_qb)=0  v(xarray.xr14c1_q)=0 v(xarray.xr14c1_qb)={0.55*vdd}  v(xarray.xr14c2_q)={0.55*vdd} v(xarray.xr14c2_qb)=0  v(xarray.xr14c3_q)=0 v(xarray.xr14c3_qb)={0.55*vdd}
+        v(xarray.xr14c4_q)={0.55*vdd} v(xarray.xr14c4_qb)=0  v(xarray.xr14c5_q)=0 v(xarray.xr14c5_qb)={0.55*vdd}  v(xarray.xr14c6_q)={0.55*vdd} v(xarray.xr14c6_qb)=0  v(xarray.xr14c7_q)=0 v(xarray.xr14c7_qb)={0.55*vdd}
+        v(xarray.xr14c8_q)={0.55*vdd} v(xarray.xr14c8_qb)=0  v(xarray.xr14c9_q)=0 v(xarray.xr14c9_qb)={0.55*vdd}  v(xarray.xr14c10_q)={0.55*vdd} v(xarray.xr14c10_qb)=0  v(xarray.xr14c11_q)=0 v(xarray.xr14c11_qb)={0.55*vdd}
+        v(xarray.xr14c12_q)={0.55*vdd} v(xarray.xr14c12_qb)=0  v(xarray.xr14c13_q)=0 v(xarray.xr14c13_qb)={0.55*vdd}  v(xarray.xr14c14_q)={0.55*vdd} v(xarray.xr14c14_qb)=0  v(xarray.xr14c15_q)=0 v(xarray.xr14c15_qb)={0.55*vdd}
.nodeset v(xarray.xr15c0_q)=0 v(xarray.xr15c0_qb)={0.55*vdd}  v(xarray.xr15c1_q)={0.55*vdd} v(xarray.xr15c1_qb)=0  v(xarray.xr15c2_q)=0 v(xarray.xr15c2_qb)={0.55*vdd}  v(xarray.xr15c3_q)={0.55*vdd} v(xarray.xr15c3_qb)=0
+        v(xarray.xr15c4_q)=0 v(xarray.xr15c4_qb)={0.55*vdd}  v(xarray.xr15c5_q)={0.55*vdd} v(xarray.xr15c5_qb)=0  v(xarray.xr15c6_q)=0 v(xarray.xr15c6_qb)={0.55*vdd}  v(xarray.xr15c7_q)={0.55*vdd} v(xarray.xr15c7_qb)=0
+        v(xarray.xr15c8_q)=0 v(xarray.xr15c8_qb)={0.55*vdd}  v(xarray.xr15c9_q)={0.55*vdd} v(xarray.xr15c9_qb)=0  v(xarray.xr15c10_q)=0 v(xarray.xr15c10_qb)={0.55*vdd}  v(xarray.xr15c11_q)={0.55*vdd} v(xarray.xr15c11_qb)=0
+        v(xarray.xr15c12_q)=0 v(xarray.xr15c12_qb)={0.55*vdd}  v(xarray.xr15c13_q)={0.55*vdd} v(xarray.xr15c13_qb)=0  v(xarray.xr15c14_q)=0 v(xarray.xr15c14_qb)={0.55*vdd}  v(xarray.xr15c15_q)={0.55*vdd} v(xarray.xr15c15_qb)=0

* KLU in place of ngspice's default Sparse solver for the transient
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* -------------------------------------------------------------
* Retention level
* -------------------------------------------------------------
op
let vdda_ret_v = v(vdda)
let array_ret_na = abs(i(vdd_hdr)) * 1e9
let near = 0.2 * vdda_ret_v
let half = vdda_ret_v / 2
let lost_cells = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = v(xarray.xr{$row}c{$col}_q)
    let qb = v(xarray.xr{$row}c{$col}_qb)
    let parity = $row + $col - 2 * floor(($row + $col) / 2)
    let expected = (parity eq 0) or ($row eq 0)
    let kept = ((q gt half) eq expected) and ((qb gt half) ne expected)
    let clear = (abs(q - half) ge near) and (abs(qb - half) ge near)
    if (kept eq 0) or (clear eq 0)
      let lost_cells = lost_cells + 1
    end
  end
end
echo "vdda_ret_v = $&vdda_ret_v"
echo "array_ret_na = $&array_ret_na"
echo "ret_lost_cells = $&lost_cells"
set ret_na = "$&array_ret_na"

* -------------------------------------------------------------
* Wake-up and write droop
* -------------------------------------------------------------
save vdda sleep vdd_hdr vdd_hdr#branch
tran 20p 60n 0 100p
let top = v(vdd_hdr)[0]
let settled = top - 0.02
let mid = top / 2
meas tran sleep_fall when v(sleep)=mid fall=1
meas tran vdda_floor min v(vdda) from=0 to=45n
meas tran vdda_low min v(vdda) from=49n to=60n
if (length(sleep_fall) = 0) or (length(vdda_floor) = 0) or (length(vdda_low) = 0)
  echo "error: a wake-up or droop measure found no event"
  quit 1
end

* A clamp that never let vdda fall gives no crossing, and no wake time.
let wake_ns = 0
if vdda_floor lt settled
  meas tran vdda_up when v(vdda)=settled rise=last to=45n
  if length(vdda_up) = 0
    echo "error: vdda does not recover after sleep falls"
    quit 1
  end
  let wake_ns = (vdda_up - sleep_fall) * 1e9
end
let droop_mv = (top - vdda_low) * 1e3
echo "wake_ns = $&wake_ns"
echo "write_droop_mv = $&droop_mv"

* -------------------------------------------------------------
* Power-down, vdda at vdd through the switch
* -------------------------------------------------------------
let flat = @v_sleep[pwl]
let flat[1] = 0
let flat[3] = 0
alter @v_sleep[pwl] = flat
op
let array_pd_na = abs(i(vdd_hdr)) * 1e9
let array_share_ratio = $ret_na / array_pd_na
echo "array_pd_na = $&array_pd_na"
echo "array_share_ratio = $&array_share_ratio"

rusage all
.endc
.end
