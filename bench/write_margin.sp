DIEM write margin of one cell with its whole bitline load
* =============================================================
* write_margin.sp  write margin, bitline swept down
* =============================================================

* -------------------------------------------------------------
* Supplies and word lines
* -------------------------------------------------------------
vvdd  vdd   0 {vdd}
vwlin wlin  0 pwl(0 0 1n 0 1.1n {vdd})
xwl   wlin  0 0 vdd vdd wl    sky130_fd_sc_hd__buf_2
xwloff 0    0 0 vdd vdd wloff sky130_fd_sc_hd__buf_2

* -------------------------------------------------------------
* Bitline drive
* -------------------------------------------------------------
* The swept line falls 1.8 V in 200 ns, slow enough that the cell follows
* it to within about 1 mV, and the margin is read at the node itself.
vsweep sweep 0 pwl(0 {vdd} 2n {vdd} 202n 0)
vhold  hold  0 {vdd}

* write 0: bl swept, cell holds 1
rbl0   sweep bl0  200
rblb0  hold  blb0 200

* write 1: blb swept, cell holds 0
rbl1   hold  bl1  200
rblb1  sweep blb1 200

* -------------------------------------------------------------
* Two columns of eight cells, wire and periphery on each
* -------------------------------------------------------------
xcol0 bl0 blb0 wl wloff vdd 0 column_load
xcol1 bl1 blb1 wl wloff vdd 0 column_load

.ic v(xcol0.xr0.q)={vdd} v(xcol0.xr0.qb)=0
.ic v(xcol1.xr0.q)=0     v(xcol1.xr0.qb)={vdd}

.subckt column_load bl blb wl wloff vdd vss
xr0 bl blb wl    vdd vss diem_bitcell
xr1 bl blb wloff vdd vss diem_bitcell
xr2 bl blb wloff vdd vss diem_bitcell
xr3 bl blb wloff vdd vss diem_bitcell
xr4 bl blb wloff vdd vss diem_bitcell
xr5 bl blb wloff vdd vss diem_bitcell
xr6 bl blb wloff vdd vss diem_bitcell
xr7 bl blb wloff vdd vss diem_bitcell

* wire estimate
cwire_bl  bl  vss 10f
cwire_blb blb vss 10f

* Periphery estimate, every device off as in a write: precharge pull-ups
* and equaliser, write-driver enable stack and amplifier input gates.
xpre_bl   bl   vdd   vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpre_blb  blb  vdd   vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpre_eq   bl   vdd   blb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xwd_bl    bl   vss   stack_bl  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.22  pd=3.58 ps=1.79
xwd_bld   stack_bl  vss vss    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22  as=0.435 pd=1.79 ps=3.58
xwd_blb   blb  vss   stack_blb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.22  pd=3.58 ps=1.79
xwd_blbd  stack_blb vss vss    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22  as=0.435 pd=1.79 ps=3.58
xsa_bl    vdd  bl    tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa_blb   vdd  blb   tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa_tail  tail vss   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends column_load

.control
set num_threads=1
save v(bl0) v(blb1) v(xcol0.xr0.q) v(xcol0.xr0.qb) v(xcol1.xr0.q) v(xcol1.xr0.qb)
tran 20p 204n

* flip points
let split0 = v(xcol0.xr0.q) - v(xcol0.xr0.qb)
let split1 = v(xcol1.xr0.qb) - v(xcol1.xr0.q)
meas tran write0_v find v(bl0) when split0=0 cross=1
meas tran write1_v find v(blb1) when split1=0 cross=1

let write0_margin_mv = 1e3 * write0_v
let write1_margin_mv = 1e3 * write1_v
let write_margin_mv = 1e3 * min(write0_v, write1_v)
echo "write0_margin_mv = $&write0_margin_mv"
echo "write1_margin_mv = $&write1_margin_mv"
echo "write_margin_mv = $&write_margin_mv"
.endc
