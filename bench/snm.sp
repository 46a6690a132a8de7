DIEM read static noise margin, butterfly of one cell
* =============================================================
* snm.sp  read SNM butterfly curves of one cell
* =============================================================

* -------------------------------------------------------------
* Cell in a read, bitlines held at vdd
* -------------------------------------------------------------
vvdd  vdd   0 {vdd}
vwlin wlin  0 {vdd}
xwl   wlin  0 0 vdd vdd wl sky130_fd_sc_hd__buf_2
vbl   bl    0 {vdd}
vblb  blb   0 {vdd}
xdut  bl blb wl vdd 0 diem_bitcell

* -------------------------------------------------------------
* Forcing path into each storage node
* -------------------------------------------------------------
* Only one resistor is low at a time, so the loop is broken at one node
* while the same instance, with its own mismatch draw, makes both curves.
vforce force 0 0
rq     force xdut.q  1e12
rqb    force xdut.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let top = vecmax(v(vdd))
set supply = $&top

* q against forced qb
alter rqb = 1
dc vforce 0 $supply 0.001
wrdata vtc_q.dat v(xdut.q) v(xdut.qb)

* qb against forced q
alter rqb = 1e12
alter rq = 1
dc vforce 0 $supply 0.001
wrdata vtc_qb.dat v(xdut.q) v(xdut.qb)
rusage all
.endc
