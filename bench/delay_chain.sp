* delay_chain.sp  self-timing chain delays and reset
* =============================================================

* ------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------
vsup    vdd 0 {vdd}
vclk    clk 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
xclkbuf clk 0 0 vdd vdd clk_g sky130_fd_sc_hd__buf_2
csense  clk_g 0 10f

* zero-volt source senses the charge into the chain input
vsense  clk_g in 0

* ------------------------------------------------------------
* Chain and its control loads
* ------------------------------------------------------------
* The decoder is left out, so the sense section starts from tap_wl.
xchain  in tap_wl tap_wl tap_sae tap_cut done replica_b vdd 0 diem_delay_chain
xwlgate  tap_wl  clk_g 0 0 vdd vdd en_wl   sky130_fd_sc_hd__and2_1
xsaegate tap_sae clk_g 0 0 vdd vdd sae_raw sky130_fd_sc_hd__and2_1
xdoneinv done       0 0 vdd vdd done_n  sky130_fd_sc_hd__inv_1
xcutgate vdd tap_cut 0 0 vdd vdd cut_n sky130_fd_sc_hd__nand2_1
cwl     tap_wl  0 2f
csae    tap_sae 0 2f
cdone   done    0 2f
* tap_cut carries its line, which sets stage 5's delay
ccut    tap_cut 0 4.76f

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
save v(clk_g) v(in) v(tap_wl) v(tap_sae) v(done) v(vdd) i(vsense)
tran 2p 7n

let half = v(vdd)[0]/2
let low  = v(vdd)[0]/10
set halfvalue = "$&half"
set lowvalue  = "$&low"

* forward delays
let tin = -1
let twl = -1
let tsae = -1
let tdone = -1
meas tran tin   when v(in)=$halfvalue      rise=1 >> meas.log
meas tran twl   when v(tap_wl)=$halfvalue  rise=1 >> meas.log
meas tran tsae  when v(tap_sae)=$halfvalue rise=1 >> meas.log
meas tran tdone when v(done)=$halfvalue    rise=1 >> meas.log

* reset, last output below 10% of vdd
let tinfall = -1
let twlfall = -1
let tsaefall = -1
let tdonefall = -1
meas tran tinfall   when v(in)=$halfvalue     fall=1 >> meas.log
meas tran twlfall   when v(tap_wl)=$lowvalue  fall=1 >> meas.log
meas tran tsaefall  when v(tap_sae)=$lowvalue fall=1 >> meas.log
meas tran tdonefall when v(done)=$lowvalue    fall=1 >> meas.log

* input capacitance from the charge of the rising edge
let charge = -1
meas tran charge integ i(vsense) from=0.9n to=2n >> meas.log

let found = (tin gt 0) & (twl gt 0) & (tsae gt 0) & (tdone gt 0)
let found = found & (tinfall gt 0) & (twlfall gt 0) & (tsaefall gt 0) & (tdonefall gt 0)
let found = found & (twl gt tin) & (tsae gt twl) & (tdone gt tsae) & (charge gt 0)
if found
  let tap_wl_ns  = 1e9*(twl - tin)
  let tap_sae_ns = 1e9*(tsae - tin)
  let done_ns    = 1e9*(tdone - tin)
  let lastfall   = twlfall
  if tsaefall gt lastfall
    let lastfall = tsaefall
  end
  if tdonefall gt lastfall
    let lastfall = tdonefall
  end
  let reset_ns   = 1e9*(lastfall - tinfall)
  let input_ff   = 1e15*charge/v(vdd)[0]
  echo "tap_wl_ns = $&tap_wl_ns"
  echo "tap_sae_ns = $&tap_sae_ns"
  echo "done_ns = $&done_ns"
  echo "reset_ns = $&reset_ns"
  echo "input_ff = $&input_ff"
else
  echo "delay_chain: an edge of the chain was not found"
end
rusage all
.endc

.end
