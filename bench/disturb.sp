DIEM read-disturb onset over the cell ratio
* =============================================================
* disturb.sp  read-disturb onset and kit device figures
* =============================================================

* -------------------------------------------------------------
* Sizes of diem_bitcell, checked against the cell by diem.ratio
* -------------------------------------------------------------
.param wpd=0.63 lpd=0.15
.param wax=0.42 lax=0.15
.param wpu=0.42 lpu=0.25
.param widen=1

* -------------------------------------------------------------
* Supplies and word lines
* -------------------------------------------------------------
vvdd  vdd  0 {vdd}
vwlin wlin 0 pwl(0 0 1n 0 1.1n {vdd})
xwl   wlin 0 0 vdd vdd wl sky130_fd_sc_hd__buf_8
vwlon wlon_in 0 {vdd}
xwlon wlon_in 0 0 vdd vdd wlon sky130_fd_sc_hd__buf_8

* -------------------------------------------------------------
* Sweep cell, access width scaled by widen
* -------------------------------------------------------------
* The pull-down is close to the minimum width, so the ratio is lowered by
* widening the access device instead. The bitlines are held at vdd, as with
* the precharge still on, which is the worst case for a read. Each half cell
* is forced in turn through a resistor that the control block alters.
vbl    bl   0 {vdd}
vblb   blb  0 {vdd}
xsweep bl blb wlon vdd 0 ratio_cell
vforce force 0 0
rq     force xsweep.q  1e12
rqb    force xsweep.qb 1e12

.subckt ratio_cell bl blb wl vdd vss
xpd1 q   qb  vss vss sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} ad={0.29*wpd} as={0.29*wpd} pd={2*(wpd+0.29)} ps={2*(wpd+0.29)}
xpd2 qb  q   vss vss sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} ad={0.29*wpd} as={0.29*wpd} pd={2*(wpd+0.29)} ps={2*(wpd+0.29)}
xpu1 q   qb  vdd vdd sky130_fd_pr__pfet_01v8 w={wpu} l={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
xpu2 qb  q   vdd vdd sky130_fd_pr__pfet_01v8 w={wpu} l={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
xax1 bl  wl  q   vss sky130_fd_pr__nfet_01v8 w={wax*widen} l={lax} ad={0.29*wax*widen} as={0.29*wax*widen} pd={2*(wax*widen+0.29)} ps={2*(wax*widen+0.29)}
xax2 blb wl  qb  vss sky130_fd_pr__nfet_01v8 w={wax*widen} l={lax} ad={0.29*wax*widen} as={0.29*wax*widen} pd={2*(wax*widen+0.29)} ps={2*(wax*widen+0.29)}
.ends ratio_cell

* -------------------------------------------------------------
* The cell itself, read and in standby
* -------------------------------------------------------------
vbld  bld  0 {vdd}
vblbd blbd 0 {vdd}
xdut  bld blbd wl vdd 0 diem_bitcell
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* standby with the bitlines at vdd, which overstates the access leakage
vvddh vddh 0 {vdd}
vblh  blh  0 {vdd}
vblbh blbh 0 {vdd}
xwloff 0 0 0 vdd vdd wloff sky130_fd_sc_hd__buf_2
xhold blh blbh wloff vddh 0 diem_bitcell
.nodeset v(xhold.q)=0 v(xhold.qb)={vdd}

* -------------------------------------------------------------
* Kit devices at the access and pull-up geometries, |Vds| = 50 mV
* -------------------------------------------------------------
vdn  dn  0   0.05
vgn  gn  0   0
xn   dn  gn  0 0 sky130_fd_pr__nfet_01v8 w={wax} l={lax} ad={0.29*wax} as={0.29*wax} pd={2*(wax+0.29)} ps={2*(wax+0.29)}
vdp  vdd dp  0.05
vgp  vdd gp  0
xp   dp  gp  vdd vdd sky130_fd_pr__pfet_01v8 w={wpu} l={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* standby current of one cell
op
let top = vecmax(v(vdd))
set supply = $&top
let leak_na = -1e9 * (i(vvddh) + i(vblh) + i(vblbh))
echo "cell_leakage_na = $&leak_na"

* device sizes as simulated, of the cell and of the sweep cell
echo "device w_um l_um" > sizes.dat
foreach unit xdut xsweep
  foreach device xpd1 xpd2 xax1 xax2
    let width = 1e6 * @m.{$unit}.{$device}.msky130_fd_pr__nfet_01v8[w]
    let channel = 1e6 * @m.{$unit}.{$device}.msky130_fd_pr__nfet_01v8[l]
    echo "{$unit}.{$device} $&width $&channel" >> sizes.dat
  end
  foreach device xpu1 xpu2
    let width = 1e6 * @m.{$unit}.{$device}.msky130_fd_pr__pfet_01v8[w]
    let channel = 1e6 * @m.{$unit}.{$device}.msky130_fd_pr__pfet_01v8[l]
    echo "{$unit}.{$device} $&width $&channel" >> sizes.dat
  end
end

* device curves for the threshold and gain extraction
dc vgn 0 $supply 0.005
let drain = -i(vdn)
wrdata nfet_linear.dat drain
dc vgp 0 $supply 0.005
let drain = -i(vdp)
wrdata pfet_linear.dat drain

* read of the cell itself
tran 5p 6n
let last = length(time) - 1
let iread_ua = -1e6 * i(vbld)[last]
let bump_mv = 1e3 * vecmax(v(xdut.q))
echo "read_current_ua = $&iread_ua"
echo "read_bump_mv = $&bump_mv"

* butterfly of the sweep cell at each access width
echo "trial widen" > disturb.dat
set trial = 0
set widen_now = 1
repeat 30
  alterparam widen = $widen_now
  reset
  alter rqb = 1
  dc vforce 0 $supply 0.005
  wrdata vtc_q_{$trial}.dat v(xsweep.q) v(xsweep.qb)
  alter rqb = 1e12
  alter rq = 1
  dc vforce 0 $supply 0.005
  wrdata vtc_qb_{$trial}.dat v(xsweep.q) v(xsweep.qb)
  alter rq = 1e12
  echo "$trial $widen_now" >> disturb.dat
  let next_trial = $trial + 1
  let next_widen = $widen_now * 1.14
  set trial = $&next_trial
  set widen_now = $&next_widen
end
rusage all
.endc
