* precharge testbench: bitline restore after a write
* =============================================================
* precharge.sp  one column restored from 0 V
* =============================================================

* -------------------------------------------------------------
* Supplies
* -------------------------------------------------------------
vdd  vdd      0  {vdd}
vss  vss      0  0

* -------------------------------------------------------------
* Stimulus
* -------------------------------------------------------------
* pre_n rises, the write driver takes bl to 0 V, wen falls and pre_n
* falls again at 5 ns.
vpre_n pre_in 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
vwen   wen_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 4n {vdd} 4.1n 0)
vdin   din_in 0 0

xbuf_pre pre_in vss vss vdd vdd pre_n   sky130_fd_sc_hd__buf_2
xbuf_wen wen_in vss vss vdd vdd wen     sky130_fd_sc_hd__buf_2
xbuf_din din_in vss vss vdd vdd din     sky130_fd_sc_hd__buf_2

* current probe on the pre_n pin of the column under test
vprobe pre_n pre_pin 0

* -------------------------------------------------------------
* Column under test
* -------------------------------------------------------------
xpre    pre_pin bl blb vdd diem_precharge
xwrite  din wen bl blb vdd vss diem_write_driver

xcell0 bl blb vss vdd vss diem_bitcell
xcell1 bl blb vss vdd vss diem_bitcell
xcell2 bl blb vss vdd vss diem_bitcell
xcell3 bl blb vss vdd vss diem_bitcell
xcell4 bl blb vss vdd vss diem_bitcell
xcell5 bl blb vss vdd vss diem_bitcell
xcell6 bl blb vss vdd vss diem_bitcell
xcell7 bl blb vss vdd vss diem_bitcell
.ic v(xcell0.q)=0 v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell3.qb)=0
+ v(xcell4.q)=0 v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell7.qb)=0

* amplifier held in reset
xsense vss bl blb dout vdd vss diem_sense_amp

* bitline wire: 5.2 fF extracted on bl0 of the drawn array, 1 fF to the column circuits
cwire_bl  bl  vss 6.2f
cwire_blb blb vss 6.2f

* -------------------------------------------------------------
* Rest of the pre_n net
* -------------------------------------------------------------
* Seven more columns of precharge gates and the pre_n wire.
xpre1 pre_n vdd vdd vdd diem_precharge
xpre2 pre_n vdd vdd vdd diem_precharge
xpre3 pre_n vdd vdd vdd diem_precharge
xpre4 pre_n vdd vdd vdd diem_precharge
xpre5 pre_n vdd vdd vdd diem_precharge
xpre6 pre_n vdd vdd vdd diem_precharge
xpre7 pre_n vdd vdd vdd diem_precharge
cwire_pre pre_n vss 10.47f

* -------------------------------------------------------------
* Idle column
* -------------------------------------------------------------
* A second column stands in power-down from the start (pre_n high, wen
* low) on its own precharge supply. Its floating bitlines settle where
* the precharge leakage meets the cell and driver leakage.
vidle vdd_idle 0 {vdd}
xidle_pre   vdd idle_bl idle_blb vdd_idle diem_precharge
xidle_write vss vss idle_bl idle_blb vdd vss diem_write_driver
xidle0 idle_bl idle_blb vss vdd vss diem_bitcell
xidle1 idle_bl idle_blb vss vdd vss diem_bitcell
xidle2 idle_bl idle_blb vss vdd vss diem_bitcell
xidle3 idle_bl idle_blb vss vdd vss diem_bitcell
xidle4 idle_bl idle_blb vss vdd vss diem_bitcell
xidle5 idle_bl idle_blb vss vdd vss diem_bitcell
xidle6 idle_bl idle_blb vss vdd vss diem_bitcell
xidle7 idle_bl idle_blb vss vdd vss diem_bitcell
.ic v(xidle0.q)=0 v(xidle1.qb)=0 v(xidle2.q)=0 v(xidle3.qb)=0
+ v(xidle4.q)=0 v(xidle5.qb)=0 v(xidle6.q)=0 v(xidle7.qb)=0
xidle_sense vss idle_bl idle_blb idle_dout vdd vss diem_sense_amp
cidle_bl  idle_bl  vss 6.2f
cidle_blb idle_blb vss 6.2f

* -------------------------------------------------------------
* Measures
* -------------------------------------------------------------
* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
save v(vdd) v(pre_pin) v(bl) v(blb) i(vprobe) i(vidle)
tran 5p 15n

let half = v(vdd)[0]/2
let near = v(vdd)[0] - 0.01
let found = 1

* bl must start from 0 V
meas tran bl_low min v(bl) from=3.5n to=4n
if bl_low > 0.01
  let found = 0
end

* both bitlines within 10 mV of vdd, last entry
let lower = (v(bl) + v(blb) - abs(v(bl) - v(blb)))/2
let t_pre_fall = -1
let t_restored = -1
meas tran t_pre_fall when v(pre_pin)=$&half fall=1
meas tran t_restored when lower=$&near rise=last from=4.9n
if t_pre_fall < 0 or t_restored < 0
  let found = 0
end
if lower[length(lower)-1] < near
  let found = 0
end
let restore_ns = (t_restored - t_pre_fall)*1e9

* pre_n charge of one column on its falling edge
meas tran pre_charge integ i(vprobe) from=4.9n to=6n
let pre_cap_ff = -pre_charge/v(vdd)[0]*1e15

* standby current of the idle column
meas tran leak_idle avg i(vidle) from=5n to=15n
let leak_na = -leak_idle*1e9

if found = 1
  echo "restore_ns = $&restore_ns"
  echo "pre_n_cap_ff = $&pre_cap_ff"
  echo "leakage_na = $&leak_na"
else
  echo "precharge: bitline did not start at 0 V or was not restored"
end
rusage all
.endc
.end
