* array split testbench: one cell read onto its extracted 16-row bitlines
* =============================================================
* array_split16.sp  bitline split of cell r0c0 in the drawn 16 x 16 array
* =============================================================

* -------------------------------------------------------------
* Supplies
* -------------------------------------------------------------
* The array is tested alone, so vdda is on the bench supply.
vdd  vdd  0  {vdd}
vss  vss  0  0

* -------------------------------------------------------------
* Stimulus
* -------------------------------------------------------------
* Cell r0c0 is written 0, read, written 1 and read again. Each access
* starts with the precharge off, and the word line rises 0.2 ns later.
* The precharge before each read lasts 2.1 ns, so that the 16-row
* bitline is back at vdd from 0 V at ss.
vpre  pre_in 0 pwl(0 0 1.0n 0 1.1n {vdd} 2.8n {vdd} 2.9n 0
+                  5.0n 0 5.1n {vdd} 6.4n {vdd} 6.5n 0
+                  8.0n 0 8.1n {vdd} 9.8n {vdd} 9.9n 0
+                  12.0n 0 12.1n {vdd} 13.4n {vdd} 13.5n 0)
vwl   wl_in  0 pwl(0 0 1.4n 0 1.5n {vdd} 2.4n {vdd} 2.5n 0
+                  5.2n 0 5.3n {vdd} 6.2n {vdd} 6.3n 0
+                  8.4n 0 8.5n {vdd} 9.4n {vdd} 9.5n 0
+                  12.2n 0 12.3n {vdd} 13.2n {vdd} 13.3n 0)
vwr0  wr0_in 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.6n {vdd} 2.7n 0)
vwr1  wr1_in 0 pwl(0 0 8.2n 0 8.3n {vdd} 9.6n {vdd} 9.7n 0)

xbuf_pre pre_in vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_8
xbuf_wr0 wr0_in vss vss vdd vdd wr0   sky130_fd_sc_hd__buf_2
xbuf_wr1 wr1_in vss vss vdd vdd wr1   sky130_fd_sc_hd__buf_2
xinv_wl  wl_in  vss vss vdd vdd row_b sky130_fd_sc_hd__inv_2

* -------------------------------------------------------------
* Word lines
* -------------------------------------------------------------
* wl0 has the last stage of diem16_decoder, the other lines are held low.
xdrive_p wl0 row_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdrive_n wl0 row_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold1  wl1  vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold2  wl2  vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold3  wl3  vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold4  wl4  vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold5  wl5  vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold6  wl6  vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold7  wl7  vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold8  wl8  vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold9  wl9  vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold10 wl10 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold11 wl11 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold12 wl12 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold13 wl13 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold14 wl14 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold15 wl15 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* -------------------------------------------------------------
* Bitlines
* -------------------------------------------------------------
* precharge and equaliser of every column, at the sizes of diem16_precharge
xpull_bl0   bl0   pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb0  blb0  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal0     bl0   pre_n blb0  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl1   bl1   pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb1  blb1  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal1     bl1   pre_n blb1  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl2   bl2   pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb2  blb2  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal2     bl2   pre_n blb2  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl3   bl3   pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb3  blb3  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal3     bl3   pre_n blb3  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl4   bl4   pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb4  blb4  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal4     bl4   pre_n blb4  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl5   bl5   pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb5  blb5  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal5     bl5   pre_n blb5  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl6   bl6   pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb6  blb6  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal6     bl6   pre_n blb6  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl7   bl7   pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb7  blb7  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal7     bl7   pre_n blb7  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl8   bl8   pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb8  blb8  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal8     bl8   pre_n blb8  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl9   bl9   pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb9  blb9  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal9     bl9   pre_n blb9  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl10  bl10  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb10 blb10 pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal10    bl10  pre_n blb10 vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl11  bl11  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb11 blb11 pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal11    bl11  pre_n blb11 vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl12  bl12  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb12 blb12 pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal12    bl12  pre_n blb12 vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl13  bl13  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb13 blb13 pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal13    bl13  pre_n blb13 vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl14  bl14  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb14 blb14 pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal14    bl14  pre_n blb14 vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpull_bl15  bl15  pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xpull_blb15 blb15 pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
xequal15    bl15  pre_n blb15 vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* write pull-downs of column 0, at the write driver's device size
xwrite_bl0  bl0  wr0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwrite_blb0 blb0 wr1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -------------------------------------------------------------
* Array under test
* -------------------------------------------------------------
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+      bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+      blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+      vdd vss diem16_array

* -------------------------------------------------------------
* Measures
* -------------------------------------------------------------
.option klu

.control
set num_threads=1
save v(vdd) v(wl0) v(bl0) v(blb0)
tran 5p 14n 0 10p

let half = v(vdd)[0]/2
let found = 1
let restored = 1

* read of 0 pulls bl0, read of 1 pulls blb0
let split_zero = v(blb0) - v(bl0)
let split_one = v(bl0) - v(blb0)
let t_wl_zero = -1
let t_wl_one = -1
let t_zero = -1
let t_one = -1
meas tran t_wl_zero when v(wl0)=$&half rise=2
meas tran t_zero    when split_zero=0.11 rise=1 from=5.0n to=6.4n
meas tran t_wl_one  when v(wl0)=$&half rise=4
meas tran t_one     when split_one=0.11 rise=1 from=12.0n to=13.4n
if t_wl_zero < 0 or t_zero < 0 or t_wl_one < 0 or t_one < 0
  let found = 0
end

* Each read must start from bitlines within 10 mV of vdd, or the split
* is timed from a head start.
let restore_floor = v(vdd)[0] - 0.01
let low_zero = -1
let low_one = -1
meas tran low_zero find v(bl0) at=5.2n
meas tran low_one  find v(blb0) at=12.2n
if low_zero < restore_floor or low_one < restore_floor
  let restored = 0
end

let split_ns = (t_zero - t_wl_zero)*1e9
if (t_one - t_wl_one)*1e9 > split_ns
  let split_ns = (t_one - t_wl_one)*1e9
end
if found = 0
  echo "error: a read gave no 110 mV split"
else
  if restored = 0
    echo "error: a read started before its bitlines were restored"
  else
    echo "split_ns = $&split_ns"
  end
end
rusage all
.endc
.end
