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
* Periphery controls, as in a write
* -------------------------------------------------------------
* Precharge off, write drivers and amplifiers idle. Each column's din is
* the value it writes, so the data device of the swept side is on and
* the wen device alone isolates its stack from the bitline.
xpreoff vdd 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xwenoff 0   0 0 vdd vdd wen   sky130_fd_sc_hd__buf_2
xsaeoff 0   0 0 vdd vdd sae   sky130_fd_sc_hd__buf_2
xdin0   0   0 0 vdd vdd din0  sky130_fd_sc_hd__buf_2
xdin1   vdd 0 0 vdd vdd din1  sky130_fd_sc_hd__buf_2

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
xcol0 bl0 blb0 wl wloff pre_n wen din0 sae vdd 0 column
xcol1 bl1 blb1 wl wloff pre_n wen din1 sae vdd 0 column

.ic v(xcol0.xr0.q)={vdd} v(xcol0.xr0.qb)=0
.ic v(xcol1.xr0.q)=0     v(xcol1.xr0.qb)={vdd}

.subckt column bl blb wl wloff pre_n wen din sae vdd vss
xr0 bl blb wl    vdd vss diem_bitcell
xr1 bl blb wloff vdd vss diem_bitcell
xr2 bl blb wloff vdd vss diem_bitcell
xr3 bl blb wloff vdd vss diem_bitcell
xr4 bl blb wloff vdd vss diem_bitcell
xr5 bl blb wloff vdd vss diem_bitcell
xr6 bl blb wloff vdd vss diem_bitcell
xr7 bl blb wloff vdd vss diem_bitcell

* bitline wire: 5.2 fF extracted on bl0 of the drawn array, 1 fF to the column circuits
cwire_bl  bl  vss 6.2f
cwire_blb blb vss 6.2f

* periphery
xpre   pre_n bl blb vdd          diem_precharge
xwrite din wen bl blb vdd vss    diem_write_driver
xsense sae bl blb dout vdd vss   diem_sense_amp
.ends column

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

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
rusage all
.endc
