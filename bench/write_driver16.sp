* write driver testbench: cell write through a 16-row column
* =============================================================
* write_driver16.sp  one 16-row column written both ways
* =============================================================

* -------------------------------------------------------------
* Supplies
* -------------------------------------------------------------
vdd  vdd  0  {vdd}
vss  vss  0  0

* -------------------------------------------------------------
* Stimulus
* -------------------------------------------------------------
* Two write cycles, 1 into a cell holding 0 and then 0. wen rises with
* the word line rather than ahead of it, so write_ns includes the
* bitline discharge.
vdin   din_in 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vwen   wen_in 0 pwl(0 0 1.3n 0 1.4n {vdd} 3.3n {vdd} 3.4n 0 6.3n 0 6.4n {vdd} 8.3n {vdd} 8.4n 0)
vwl    wl_in  0 pwl(0 0 1.3n 0 1.4n {vdd} 3.3n {vdd} 3.4n 0 6.3n 0 6.4n {vdd} 8.3n {vdd} 8.4n 0)
vpre_n pre_in 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 9n {vdd} 9.1n 0)

xbuf_din din_in vss vss vdd vdd din_drv sky130_fd_sc_hd__buf_2
* wen and pre_n buffers of sixteen columns, and buf_4 on the word line for
* about the drive of the decoder's word-line driver
xbuf_wen wen_in vss vss vdd vdd wen_drv sky130_fd_sc_hd__buf_4
xbuf_wl  wl_in  vss vss vdd vdd wl      sky130_fd_sc_hd__buf_4
xbuf_pre pre_in vss vss vdd vdd pre_n   sky130_fd_sc_hd__buf_8

* current probes on din and wen for their input charge
vprobe_din din_drv din 0
vprobe_wen wen_drv wen 0

* Rest of the row: 30 access gates and twice the 7.8 fF word-line wire of
* DIEM's drawn array.
cwire_wl wl vss 37f

* -------------------------------------------------------------
* Column under test
* -------------------------------------------------------------
xwrite din wen bl blb vdd vss diem_write_driver
xpre   pre_n bl blb vdd diem16_precharge

xcell  bl blb wl  vdd vss diem_bitcell
xcell1  bl blb vss vdd vss diem_bitcell
xcell2  bl blb vss vdd vss diem_bitcell
xcell3  bl blb vss vdd vss diem_bitcell
xcell4  bl blb vss vdd vss diem_bitcell
xcell5  bl blb vss vdd vss diem_bitcell
xcell6  bl blb vss vdd vss diem_bitcell
xcell7  bl blb vss vdd vss diem_bitcell
xcell8  bl blb vss vdd vss diem_bitcell
xcell9  bl blb vss vdd vss diem_bitcell
xcell10 bl blb vss vdd vss diem_bitcell
xcell11 bl blb vss vdd vss diem_bitcell
xcell12 bl blb vss vdd vss diem_bitcell
xcell13 bl blb vss vdd vss diem_bitcell
xcell14 bl blb vss vdd vss diem_bitcell
xcell15 bl blb vss vdd vss diem_bitcell
.ic v(xcell.q)=0 v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell3.qb)=0 v(xcell4.q)=0 v(xcell5.qb)=0
+ v(xcell6.q)=0 v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell9.qb)=0 v(xcell10.q)=0
+ v(xcell11.qb)=0 v(xcell12.q)=0 v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell15.qb)=0

* amplifier held in reset
xsense vss bl blb dout vdd vss diem_sense_amp

* Bitline wire: the 10.4 fF extracted on bl0 of the drawn 16-row array,
* and 1 fF to the column circuits.
cwire_bl  bl  vss 11.4f
cwire_blb blb vss 11.4f

* -------------------------------------------------------------
* Rest of the wen and pre_n nets
* -------------------------------------------------------------
* Fifteen more write drivers on wen, ahead of the probe, each writing a 1
* onto a pair of held bitlines, and fifteen more precharge gates on pre_n.
vheld_bl  held_bl  0 {vdd}
vheld_blb held_blb 0 {vdd}
xwen1  vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen2  vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen3  vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen4  vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen5  vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen6  vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen7  vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen8  vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen9  vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen10 vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen11 vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen12 vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen13 vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen14 vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xwen15 vdd wen_drv held_bl held_blb vdd vss diem_write_driver
xpre1  pre_n vdd vdd vdd diem16_precharge
xpre2  pre_n vdd vdd vdd diem16_precharge
xpre3  pre_n vdd vdd vdd diem16_precharge
xpre4  pre_n vdd vdd vdd diem16_precharge
xpre5  pre_n vdd vdd vdd diem16_precharge
xpre6  pre_n vdd vdd vdd diem16_precharge
xpre7  pre_n vdd vdd vdd diem16_precharge
xpre8  pre_n vdd vdd vdd diem16_precharge
xpre9  pre_n vdd vdd vdd diem16_precharge
xpre10 pre_n vdd vdd vdd diem16_precharge
xpre11 pre_n vdd vdd vdd diem16_precharge
xpre12 pre_n vdd vdd vdd diem16_precharge
xpre13 pre_n vdd vdd vdd diem16_precharge
xpre14 pre_n vdd vdd vdd diem16_precharge
xpre15 pre_n vdd vdd vdd diem16_precharge
cwire_pre pre_n vss 30f

* -------------------------------------------------------------
* Idle driver
* -------------------------------------------------------------
* A second driver stands off from the start with din high, which leaves
* its inverter pull-up off. Its supply and its bitlines have their own
* sources, so the sum of both currents is its standby current.
vidle_vdd     vdd_idle 0 {vdd}
vidle_bitline bl_idle  0 {vdd}
xidle vdd vss bl_idle bl_idle vdd_idle vss diem_write_driver

* -------------------------------------------------------------
* Measures
* -------------------------------------------------------------
* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
save v(vdd) v(wl) v(xcell.q) v(xcell.qb) v(xcell1.q) v(xcell2.q) v(xcell3.q) v(xcell4.q)
+ v(xcell5.q) v(xcell6.q) v(xcell7.q) v(xcell8.q) v(xcell9.q) v(xcell10.q) v(xcell11.q)
+ v(xcell12.q) v(xcell13.q) v(xcell14.q) v(xcell15.q)
+ i(vprobe_din) i(vprobe_wen) i(vidle_vdd) i(vidle_bitline)
tran 5p 11n

let half = v(vdd)[0]/2
let high_limit = 0.9*v(vdd)[0]
let low_limit = 0.1*v(vdd)[0]
let found = 1
let ok = 1
let split = v(xcell.q) - v(xcell.qb)

* write 1, then write 0
let t_wl_first = -1
let t_flip_first = -1
let t_wl_second = -1
let t_flip_second = -1
meas tran t_wl_first    when v(wl)=$&half rise=1
meas tran t_flip_first  when split=0 rise=1
meas tran t_wl_second   when v(wl)=$&half rise=2
meas tran t_flip_second when split=0 fall=1 from=5n
if t_wl_first < 0 or t_flip_first < 0 or t_wl_second < 0 or t_flip_second < 0
  let found = 0
end
let write_ns = (t_flip_first - t_wl_first)*1e9
if (t_flip_second - t_wl_second)*1e9 > write_ns
  let write_ns = (t_flip_second - t_wl_second)*1e9
end

* cell state after each cycle, after the word line and precharge
meas tran q_first  avg v(xcell.q)  from=5n to=5.4n
meas tran qb_first avg v(xcell.qb) from=5n to=5.4n
meas tran q_second  avg v(xcell.q)  from=10.5n to=11n
meas tran qb_second avg v(xcell.qb) from=10.5n to=11n
if q_first < high_limit or qb_first > low_limit or q_second > low_limit or qb_second < high_limit
  let ok = 0
end

* the other cells keep their checkerboard
let index = 1
while index < 16
  set k = "$&index"
  set node = ".q"
  meas tran q_min min v(xcell$k$node)
  meas tran q_max max v(xcell$k$node)
  let odd = index - 2*floor(index/2)
  if odd = 1
    if q_min < high_limit
      let ok = 0
    end
  else
    if q_max > low_limit
      let ok = 0
    end
  end
  let index = index + 1
end

* din and wen input charge on their first rise
meas tran din_charge integ i(vprobe_din) from=0.4n to=1.2n
meas tran wen_charge integ i(vprobe_wen) from=1.2n to=2.2n
let din_cap_ff = din_charge/v(vdd)[0]*1e15
let wen_cap_ff = wen_charge/v(vdd)[0]*1e15

* standby current of the idle driver
meas tran leak_vdd     avg i(vidle_vdd)     from=2n to=11n
meas tran leak_bitline avg i(vidle_bitline) from=2n to=11n
let leak_na = -(leak_vdd + leak_bitline)*1e9

if found = 1
  echo "write_ns = $&write_ns"
end
echo "write_ok = $&ok"
echo "din_cap_ff = $&din_cap_ff"
echo "wen_cap_ff = $&wen_cap_ff"
echo "leakage_na = $&leak_na"
rusage all
.endc
.end
