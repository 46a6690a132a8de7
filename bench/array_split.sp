* array split testbench: one cell read onto its extracted bitlines
* =============================================================
* array_split.sp  bitline split of cell r0c0 in the drawn array
* =============================================================

* -------------------------------------------------------------
* Supplies
* -------------------------------------------------------------
vdd  vdd  0  {vdd}
vss  vss  0  0

* -------------------------------------------------------------
* Stimulus
* -------------------------------------------------------------
* Cell r0c0 is written 0, read, written 1 and read again. Each access
* starts with the precharge off, and the word line rises 0.2 ns later.
vpre  pre_in 0 pwl(0 0 1.0n 0 1.1n {vdd} 2.8n {vdd} 2.9n 0
+                  4.0n 0 4.1n {vdd} 5.4n {vdd} 5.5n 0
+                  7.0n 0 7.1n {vdd} 8.8n {vdd} 8.9n 0
+                  10.0n 0 10.1n {vdd} 11.4n {vdd} 11.5n 0)
vwl   wl_in  0 pwl(0 0 1.4n 0 1.5n {vdd} 2.4n {vdd} 2.5n 0
+                  4.2n 0 4.3n {vdd} 5.2n {vdd} 5.3n 0
+                  7.4n 0 7.5n {vdd} 8.4n {vdd} 8.5n 0
+                  10.2n 0 10.3n {vdd} 11.2n {vdd} 11.3n 0)
vwr0  wr0_in 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.6n {vdd} 2.7n 0)
vwr1  wr1_in 0 pwl(0 0 7.2n 0 7.3n {vdd} 8.6n {vdd} 8.7n 0)

xbuf_pre pre_in vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_4
xbuf_wr0 wr0_in vss vss vdd vdd wr0   sky130_fd_sc_hd__buf_2
xbuf_wr1 wr1_in vss vss vdd vdd wr1   sky130_fd_sc_hd__buf_2
xinv_wl  wl_in  vss vss vdd vdd row_b sky130_fd_sc_hd__inv_2

* -------------------------------------------------------------
* Word lines
* -------------------------------------------------------------
* wl0 has the decoder's last stage, the other lines are held low.
xdrive_p wl0 row_b vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58
xdrive_n wl0 row_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold1 wl1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold2 wl2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold3 wl3 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold4 wl4 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold5 wl5 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold6 wl6 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold7 wl7 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* -------------------------------------------------------------
* Bitlines
* -------------------------------------------------------------
* precharge and equaliser of every column, at the sizes of diem_precharge
xpull_bl0  bl0  pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_blb0 blb0 pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xequal0    bl0  pre_n blb0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpull_bl1  bl1  pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_blb1 blb1 pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xequal1    bl1  pre_n blb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpull_bl2  bl2  pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_blb2 blb2 pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xequal2    bl2  pre_n blb2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpull_bl3  bl3  pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_blb3 blb3 pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xequal3    bl3  pre_n blb3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpull_bl4  bl4  pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_blb4 blb4 pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xequal4    bl4  pre_n blb4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpull_bl5  bl5  pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_blb5 blb5 pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xequal5    bl5  pre_n blb5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpull_bl6  bl6  pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_blb6 blb6 pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xequal6    bl6  pre_n blb6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpull_bl7  bl7  pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_blb7 blb7 pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xequal7    bl7  pre_n blb7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* write pull-downs of column 0, at the write driver's device size
xwrite_bl0  bl0  wr0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwrite_blb0 blb0 wr1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -------------------------------------------------------------
* Array under test
* -------------------------------------------------------------
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+      bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+      blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+      vdd vss diem_array

* -------------------------------------------------------------
* Measures
* -------------------------------------------------------------
* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
save v(vdd) v(wl0) v(bl0) v(blb0)
tran 5p 12n 0 10p

let half = v(vdd)[0]/2
let found = 1

* read of 0 pulls bl0, read of 1 pulls blb0
let split_zero = v(blb0) - v(bl0)
let split_one = v(bl0) - v(blb0)
let t_wl_zero = -1
let t_wl_one = -1
let t_zero = -1
let t_one = -1
meas tran t_wl_zero when v(wl0)=$&half rise=2
meas tran t_zero    when split_zero=0.11 rise=1 from=4.0n to=5.4n
meas tran t_wl_one  when v(wl0)=$&half rise=4
meas tran t_one     when split_one=0.11 rise=1 from=10.0n to=11.4n
if t_wl_zero < 0 or t_zero < 0 or t_wl_one < 0 or t_one < 0
  let found = 0
end

let split_ns = (t_zero - t_wl_zero)*1e9
if (t_one - t_wl_one)*1e9 > split_ns
  let split_ns = (t_one - t_wl_one)*1e9
end
if found = 1
  echo "split_ns = $&split_ns"
else
  echo "error: a read gave no 110 mV split"
end
rusage all
.endc
.end
