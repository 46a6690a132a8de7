* sa_resolve.sp  sense amplifier fired by the delay chain
* =============================================================

* Three reads of a 50 mV split: 0, then 1, then 0. The second and third
* reads move dout and are measured.

* ------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------
vsup    vdd 0 {vdd}
vclk    clk 0 pwl(0 0 1n 0 1.1n {vdd} 4.5n {vdd} 4.6n 0 7n 0 7.1n {vdd} 10.5n {vdd} 10.6n 0 13n 0 13.1n {vdd} 16.5n {vdd} 16.6n 0)
xclkbuf clk 0 0 vdd vdd clk_g sky130_fd_sc_hd__buf_2
cclk    clk_g 0 10f

* ------------------------------------------------------------
* Delay chain and sense enable
* ------------------------------------------------------------
* The decoder is left out, so the sense section starts from tap_wl.
xchain   clk_g tap_wl tap_wl tap_sae tap_cut done replica_b vdd 0 diem_delay_chain
xwlgate  tap_wl  clk_g 0 0 vdd vdd en_wl   sky130_fd_sc_hd__and2_1
xdoneinv done          0 0 vdd vdd done_n  sky130_fd_sc_hd__inv_1
xcutgate vdd tap_cut   0 0 vdd vdd cut_n   sky130_fd_sc_hd__nand2_1
* the control's own sense-enable gate, and the lines from the chain to the control
.include $ROOT/spice/diem_control.spice
xsae     tap_sae clk_g vdd sae_drive vdd 0 diem_control_sae
ctapwire tap_sae 0 4.76f
cdonewire done 0 4.76f
ccutwire tap_cut 0 4.76f
csaewire sae_drive 0 4.40f

* zero-volt source senses the charge into the amplifier tails
vsense   sae_drive sae 0

* ------------------------------------------------------------
* Bitlines, 50 mV split near vdd through source impedance
* ------------------------------------------------------------
.param split = 0.05
vbl     blsource  0 pwl(0 {vdd - split} 6n {vdd - split} 6.2n {vdd} 12n {vdd} 12.2n {vdd - split})
vblb    blbsource 0 pwl(0 {vdd} 6n {vdd} 6.2n {vdd - split} 12n {vdd - split} 12.2n {vdd})

* ------------------------------------------------------------
* Eight amplifiers with output latch loads
* ------------------------------------------------------------
rbl0    blsource  bl0  2k
rblb0   blbsource blb0 2k
cbl0    bl0  0 20f
cblb0   blb0 0 20f
xsa0    sae bl0 blb0 dout0 vdd 0 diem_sense_amp
xlatch0 dout0 vdd 0 0 vdd vdd q0 sky130_fd_sc_hd__dlxtp_1

rbl1    blsource  bl1  2k
rblb1   blbsource blb1 2k
cbl1    bl1  0 20f
cblb1   blb1 0 20f
xsa1    sae bl1 blb1 dout1 vdd 0 diem_sense_amp
xlatch1 dout1 vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dlxtp_1

rbl2    blsource  bl2  2k
rblb2   blbsource blb2 2k
cbl2    bl2  0 20f
cblb2   blb2 0 20f
xsa2    sae bl2 blb2 dout2 vdd 0 diem_sense_amp
xlatch2 dout2 vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dlxtp_1

rbl3    blsource  bl3  2k
rblb3   blbsource blb3 2k
cbl3    bl3  0 20f
cblb3   blb3 0 20f
xsa3    sae bl3 blb3 dout3 vdd 0 diem_sense_amp
xlatch3 dout3 vdd 0 0 vdd vdd q3 sky130_fd_sc_hd__dlxtp_1

rbl4    blsource  bl4  2k
rblb4   blbsource blb4 2k
cbl4    bl4  0 20f
cblb4   blb4 0 20f
xsa4    sae bl4 blb4 dout4 vdd 0 diem_sense_amp
xlatch4 dout4 vdd 0 0 vdd vdd q4 sky130_fd_sc_hd__dlxtp_1

rbl5    blsource  bl5  2k
rblb5   blbsource blb5 2k
cbl5    bl5  0 20f
cblb5   blb5 0 20f
xsa5    sae bl5 blb5 dout5 vdd 0 diem_sense_amp
xlatch5 dout5 vdd 0 0 vdd vdd q5 sky130_fd_sc_hd__dlxtp_1

rbl6    blsource  bl6  2k
rblb6   blbsource blb6 2k
cbl6    bl6  0 20f
cblb6   blb6 0 20f
xsa6    sae bl6 blb6 dout6 vdd 0 diem_sense_amp
xlatch6 dout6 vdd 0 0 vdd vdd q6 sky130_fd_sc_hd__dlxtp_1

rbl7    blsource  bl7  2k
rblb7   blbsource blb7 2k
cbl7    bl7  0 20f
cblb7   blb7 0 20f
xsa7    sae bl7 blb7 dout7 vdd 0 diem_sense_amp
xlatch7 dout7 vdd 0 0 vdd vdd q7 sky130_fd_sc_hd__dlxtp_1

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
save v(clk_g) v(sae) v(dout0) v(done) v(vdd) i(vsense)
tran 2p 18n

let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]
let low  = 0.1*v(vdd)[0]
set halfvalue = "$&half"
set highvalue = "$&high"
set lowvalue  = "$&low"

* read of a 1, dout rising
let saerise = -1
let doutrise = -1
let doutup = -1
let donerise = -1
meas tran saerise  when v(sae)=$halfvalue   rise=1 td=6.5n >> meas.log
meas tran doutrise when v(dout0)=$halfvalue rise=1 td=6.5n >> meas.log
meas tran doutup   when v(dout0)=$highvalue rise=1 td=6.5n >> meas.log
meas tran donerise when v(done)=$halfvalue  rise=1 td=6.5n >> meas.log

* read of a 0, dout falling
let saefall = -1
let doutfall = -1
let doutdown = -1
let donefall = -1
meas tran saefall  when v(sae)=$halfvalue   rise=1 td=12.5n >> meas.log
meas tran doutfall when v(dout0)=$halfvalue fall=1 td=12.5n >> meas.log
meas tran doutdown when v(dout0)=$lowvalue  fall=1 td=12.5n >> meas.log
meas tran donefall when v(done)=$halfvalue  rise=1 td=12.5n >> meas.log

* sae input capacitance per amplifier
let charge = -1
meas tran charge integ i(vsense) from=6.5n to=10.4n >> meas.log

let found = (saerise gt 0) & (doutrise gt saerise) & (doutup gt doutrise) & (donerise gt 0)
let found = found & (saefall gt 0) & (doutfall gt saefall) & (doutdown gt doutfall) & (donefall gt 0)
let found = found & (doutrise lt 12.5e-9) & (charge gt 0)
if found
  let resolve1 = 1e9*(doutrise - saerise)
  let resolve0 = 1e9*(doutfall - saefall)
  let margin1  = 1e9*(donerise - doutup)
  let margin0  = 1e9*(donefall - doutdown)
  let resolve_ns = resolve1
  if resolve0 gt resolve1
    let resolve_ns = resolve0
  end
  let resolve_margin_ns = margin1
  if margin0 lt margin1
    let resolve_margin_ns = margin0
  end
  let sae_ff = 1e15*charge/v(vdd)[0]/8
  echo "resolve_ns = $&resolve_ns"
  echo "resolve_margin_ns = $&resolve_margin_ns"
  echo "sae_ff = $&sae_ff"
else
  echo "sa_resolve: a read did not resolve"
end
rusage all
.endc

.end
