* decoder testbench: word-line timing and one-hot selection
* =============================================================
* decoder.sp  row decoder into the array word-line load
* =============================================================

* -------------------------------------------------------------
* Supplies
* -------------------------------------------------------------
vdd     vdd     0  {vdd}
vss     vss     0  0

* -------------------------------------------------------------
* Stimulus
* -------------------------------------------------------------
* Addresses 0 to 7 in turn, one en_wl pulse each, then standby with
* the address at 7 and at 0.
vaddr0 addr0_in 0 pwl(
+ 0n 0 6.5n 0 6.6n {vdd} 12.5n {vdd} 12.6n 0 18.5n 0 18.6n {vdd} 24.5n {vdd} 24.6n 0
+ 30.5n 0 30.6n {vdd} 36.5n {vdd} 36.6n 0 42.5n 0 42.6n {vdd} 56.5n {vdd} 56.6n 0)
vaddr1 addr1_in 0 pwl(
+ 0n 0 12.5n 0 12.6n {vdd} 24.5n {vdd} 24.6n 0 36.5n 0 36.6n {vdd} 56.5n {vdd} 56.6n 0)
vaddr2 addr2_in 0 pwl(
+ 0n 0 24.5n 0 24.6n {vdd} 56.5n {vdd} 56.6n 0)
ven en_in 0 pwl(
+ 0n 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0 8n 0 8.1n {vdd} 10.5n {vdd} 10.6n 0 14n 0
+ 14.1n {vdd} 16.5n {vdd} 16.6n 0 20n 0 20.1n {vdd} 22.5n {vdd} 22.6n 0 26n 0 26.1n {vdd}
+ 28.5n {vdd} 28.6n 0 32n 0 32.1n {vdd} 34.5n {vdd} 34.6n 0 38n 0 38.1n {vdd} 40.5n {vdd}
+ 40.6n 0 44n 0 44.1n {vdd} 46.5n {vdd} 46.6n 0)

xbuf_a0 addr0_in vss vss vdd vdd addr0_drv sky130_fd_sc_hd__buf_2
xbuf_a1 addr1_in vss vss vdd vdd addr1  sky130_fd_sc_hd__buf_2
xbuf_a2 addr2_in vss vss vdd vdd addr2  sky130_fd_sc_hd__buf_2
xbuf_en en_in    vss vss vdd vdd en_drv    sky130_fd_sc_hd__buf_2

* current probes on en_wl and addr0 for their input charge
vprobe      en_drv    en_wl 0
vprobe_addr addr0_drv addr0 0

* -------------------------------------------------------------
* Decoder and word-line load
* -------------------------------------------------------------
xdec addr0 addr1 addr2 en_wl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl_replica vdd vss diem_decoder

* Each word line carries its eight cells as one lumped cell of eight
* fingers (scripts/gen_array.tcl), with its bitlines held at vdd as the
* precharge holds them, and its drawn wire (design note 8.2).
.include $ROOT/spice/diem_wordlines.spice
xrows wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdd vdd vdd vss diem_wordlines

* word-line wire, extracted on wl0 of the drawn array (7.8 fF), and the
* run from the driver to the array's edge (1 fF)
cwire0 wl0 vss 8.8f
cwire1 wl1 vss 8.8f
cwire2 wl2 vss 8.8f
cwire3 wl3 vss 8.8f
cwire4 wl4 vss 8.8f
cwire5 wl5 vss 8.8f
cwire6 wl6 vss 8.8f
cwire7 wl7 vss 8.8f

* -------------------------------------------------------------
* Idle decoders
* -------------------------------------------------------------
* Two more decoders sit in standby from the start with the address at 7
* and at 0, each on its own supply. After an access the NAND3 stack nodes
* are kicked below ground and take hundreds of ns to recover, so the
* decoder that switched does not show its standby current within the run.
vidle_high vdd_high 0 {vdd}
vidle_low  vdd_low  0 {vdd}
xidle_high vdd_high vdd_high vdd_high vss
+ idle_high0 idle_high1 idle_high2 idle_high3 idle_high4 idle_high5 idle_high6 idle_high7 idle_high_replica
+ vdd_high vss diem_decoder
xidle_low vss vss vss vss
+ idle_low0 idle_low1 idle_low2 idle_low3 idle_low4 idle_low5 idle_low6 idle_low7 idle_low_replica
+ vdd_low vss diem_decoder

* every cell holds a 0, so one access device of each sees a low node
.ic v(xrows.xr0_q)=0 v(xrows.xr1_q)=0 v(xrows.xr2_q)=0 v(xrows.xr3_q)=0 v(xrows.xr4_q)=0 v(xrows.xr5_q)=0 v(xrows.xr6_q)=0 v(xrows.xr7_q)=0

* -------------------------------------------------------------
* Measures
* -------------------------------------------------------------
* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

* A largest step of 100 ps with trtol=1 holding the edges: against a fixed
* 20 ps step, wl_rise and wl_fall moved by at most 2.4 and 4.8 ps over the
* five corners, in 40% less time.
.option trtol=1

.control
set num_threads=1
save v(vdd) v(en_wl) v(addr0) v(addr1) v(addr2) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(xdec.addr0_b) v(xdec.addr1_b) v(xdec.addr2_b) i(vprobe) i(vprobe_addr) i(vidle_high) i(vidle_low)
tran 20p 64n 0 100p

let half = v(vdd)[0]/2
let low_limit = 0.1*v(vdd)[0]
let high_limit = 0.9*v(vdd)[0]
let found = 1
let wrong = 0
let rise_worst = 0
let fall_worst = 0
let invert_worst = 0

* one cycle per address
let row = 0
while row < 8
  let start = row*6e-9
  let stop = start + 6e-9
  let t_en_rise = -1
  let t_en_fall = -1
  let t_wl_rise = -1
  let t_wl_fall = -1
  set r = "$&row"
  meas tran t_en_rise when v(en_wl)=$&half rise=1 from=$&start to=$&stop
  meas tran t_en_fall when v(en_wl)=$&half fall=1 from=$&start to=$&stop
  meas tran t_wl_rise when v(wl$r)=$&half rise=1 from=$&start to=$&stop
  meas tran t_wl_fall when v(wl$r)=$&half fall=1 from=$&start to=$&stop
  if t_en_rise < 0 or t_en_fall < 0 or t_wl_rise < 0 or t_wl_fall < 0
    let found = 0
  else
    let rise_ns = (t_wl_rise - t_en_rise)*1e9
    let fall_ns = (t_wl_fall - t_en_fall)*1e9
    if rise_ns > rise_worst
      let rise_worst = rise_ns
    end
    if fall_ns > fall_worst
      let fall_worst = fall_ns
    end
  end

  * addressed line above 90% of vdd, every other below 10%
  let line = 0
  while line < 8
    set k = "$&line"
    meas tran peak max v(wl$k) from=$&start to=$&stop
    if line = row
      if peak < high_limit
        let wrong = wrong + 1
      end
    else
      if peak > low_limit
        let wrong = wrong + 1
      end
    end
    let line = line + 1
  end
  let row = row + 1
end

* no line may move in standby
let line = 0
while line < 8
  set k = "$&line"
  meas tran peak max v(wl$k) from=48n to=64n
  if peak > low_limit
    let wrong = wrong + 1
  end
  let line = line + 1
end

* Address inverter delay, which en_wl must wait for. The search starts at
* the address edge because addr_b dips when an en_wl pulse connects it to
* its discharged gated line.
let bit = 0
while bit < 3
  set b = "$&bit"
  set complement = "_b"
  let tin = -1
  let tout = -1
  meas tran tin when v(addr$b)=$&half cross=1
  if tin > 0
    meas tran tout when v(xdec.addr$b$complement)=$&half cross=1 from=$&tin
  end
  if tin < 0 or tout < 0
    let found = 0
  else
    let invert_ns = (tout - tin)*1e9
    if invert_ns > invert_worst
      let invert_worst = invert_ns
    end
  end
  let bit = bit + 1
end

* en_wl input charge on its first rise
meas tran en_charge integ i(vprobe) from=1.9n to=3n
let en_cap_ff = en_charge/v(vdd)[0]*1e15

* addr0 charge on its rise and through the next en_wl pulse, which
* connects its gated line and four row gates
meas tran addr_charge integ i(vprobe_addr) from=6.4n to=10n
let addr_cap_ff = addr_charge/v(vdd)[0]*1e15

* standby current, address 7 and address 0
meas tran leak_high avg i(vidle_high) from=40n to=64n
meas tran leak_low  avg i(vidle_low)  from=40n to=64n
let leak_na = -1e9*leak_high
if -1e9*leak_low > leak_na
  let leak_na = -1e9*leak_low
end

if found = 1
  echo "wl_rise_ns = $&rise_worst"
  echo "wl_fall_ns = $&fall_worst"
  echo "wrong_lines = $&wrong"
  echo "addr_inverter_ns = $&invert_worst"
  echo "en_wl_cap_ff = $&en_cap_ff"
  echo "addr_cap_ff = $&addr_cap_ff"
  echo "leakage_na = $&leak_na"
else
  echo "decoder: a word-line or en_wl edge was not found"
end
rusage all
.endc
.end
