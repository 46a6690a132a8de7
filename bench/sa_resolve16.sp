* sense amplifier testbench: resolve on a 16-row column
* =============================================================
* sa_resolve16.sp  amplifier on a 16-row column, fired by the chain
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
.include $ROOT/spice/diem16_control.spice
xsae     tap_sae clk_g vdd sae_drive vdd 0 diem16_control_sae
ctapwire tap_sae 0 8.78f
cdonewire done 0 8.78f
ccutwire tap_cut 0 8.78f
csaewire sae_drive 0 8.06f

* zero-volt source senses the charge into the amplifier tails
vsense   sae_drive sae 0

* ------------------------------------------------------------
* Bitlines, 50 mV split near vdd through source impedance
* ------------------------------------------------------------
.param split = 0.05
vbl     blsource  0 pwl(0 {vdd - split} 6n {vdd - split} 6.2n {vdd} 12n {vdd} 12.2n {vdd - split})
vblb    blbsource 0 pwl(0 {vdd} 6n {vdd} 6.2n {vdd - split} 12n {vdd - split} 12.2n {vdd})

* ------------------------------------------------------------
* Amplifier on a 16-row column
* ------------------------------------------------------------
* The split reaches the column through the same source impedance. The
* word lines, write driver and precharge are held off, so the column adds
* only its junctions and wire.
rbl0    blsource  bl0  2k
rblb0   blbsource blb0 2k
xsa0    sae bl0 blb0 dout0 vdd 0 diem_sense_amp
xlatch0 dout0 vdd 0 0 vdd vdd q0 sky130_fd_sc_hd__dlxtp_1

xpreoff vdd 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xpre    pre_n bl0 blb0 vdd diem16_precharge
xwrite  0 0 bl0 blb0 vdd 0 diem_write_driver
xcell0  bl0 blb0 0 vdd 0 diem_bitcell
xcell1  bl0 blb0 0 vdd 0 diem_bitcell
xcell2  bl0 blb0 0 vdd 0 diem_bitcell
xcell3  bl0 blb0 0 vdd 0 diem_bitcell
xcell4  bl0 blb0 0 vdd 0 diem_bitcell
xcell5  bl0 blb0 0 vdd 0 diem_bitcell
xcell6  bl0 blb0 0 vdd 0 diem_bitcell
xcell7  bl0 blb0 0 vdd 0 diem_bitcell
xcell8  bl0 blb0 0 vdd 0 diem_bitcell
xcell9  bl0 blb0 0 vdd 0 diem_bitcell
xcell10 bl0 blb0 0 vdd 0 diem_bitcell
xcell11 bl0 blb0 0 vdd 0 diem_bitcell
xcell12 bl0 blb0 0 vdd 0 diem_bitcell
xcell13 bl0 blb0 0 vdd 0 diem_bitcell
xcell14 bl0 blb0 0 vdd 0 diem_bitcell
xcell15 bl0 blb0 0 vdd 0 diem_bitcell
.ic v(xcell0.q)=0 v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell3.qb)=0 v(xcell4.q)=0 v(xcell5.qb)=0
+ v(xcell6.q)=0 v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell9.qb)=0 v(xcell10.q)=0
+ v(xcell11.qb)=0 v(xcell12.q)=0 v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell15.qb)=0

* Bitline wire: the 10.4 fF extracted on bl0 of the drawn 16-row array,
* and 1 fF to the column circuits.
cbl0    bl0  0 11.4f
cblb0   blb0 0 11.4f

* ------------------------------------------------------------
* Fifteen more amplifiers on sae
* ------------------------------------------------------------
* 22 fF for each of their bitlines, the 16-row column's estimate
rbl1     blsource  bl1  2k
rblb1    blbsource blb1 2k
cbl1     bl1  0 22f
cblb1    blb1 0 22f
xsa1     sae bl1 blb1 dout1 vdd 0 diem_sense_amp
xlatch1  dout1 vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dlxtp_1

rbl2     blsource  bl2  2k
rblb2    blbsource blb2 2k
cbl2     bl2  0 22f
cblb2    blb2 0 22f
xsa2     sae bl2 blb2 dout2 vdd 0 diem_sense_amp
xlatch2  dout2 vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dlxtp_1

rbl3     blsource  bl3  2k
rblb3    blbsource blb3 2k
cbl3     bl3  0 22f
cblb3    blb3 0 22f
xsa3     sae bl3 blb3 dout3 vdd 0 diem_sense_amp
xlatch3  dout3 vdd 0 0 vdd vdd q3 sky130_fd_sc_hd__dlxtp_1

rbl4     blsource  bl4  2k
rblb4    blbsource blb4 2k
cbl4     bl4  0 22f
cblb4    blb4 0 22f
xsa4     sae bl4 blb4 dout4 vdd 0 diem_sense_amp
xlatch4  dout4 vdd 0 0 vdd vdd q4 sky130_fd_sc_hd__dlxtp_1

rbl5     blsource  bl5  2k
rblb5    blbsource blb5 2k
cbl5     bl5  0 22f
cblb5    blb5 0 22f
xsa5     sae bl5 blb5 dout5 vdd 0 diem_sense_amp
xlatch5  dout5 vdd 0 0 vdd vdd q5 sky130_fd_sc_hd__dlxtp_1

rbl6     blsource  bl6  2k
rblb6    blbsource blb6 2k
cbl6     bl6  0 22f
cblb6    blb6 0 22f
xsa6     sae bl6 blb6 dout6 vdd 0 diem_sense_amp
xlatch6  dout6 vdd 0 0 vdd vdd q6 sky130_fd_sc_hd__dlxtp_1

rbl7     blsource  bl7  2k
rblb7    blbsource blb7 2k
cbl7     bl7  0 22f
cblb7    blb7 0 22f
xsa7     sae bl7 blb7 dout7 vdd 0 diem_sense_amp
xlatch7  dout7 vdd 0 0 vdd vdd q7 sky130_fd_sc_hd__dlxtp_1

rbl8     blsource  bl8  2k
rblb8    blbsource blb8 2k
cbl8     bl8  0 22f
cblb8    blb8 0 22f
xsa8     sae bl8 blb8 dout8 vdd 0 diem_sense_amp
xlatch8  dout8 vdd 0 0 vdd vdd q8 sky130_fd_sc_hd__dlxtp_1

rbl9     blsource  bl9  2k
rblb9    blbsource blb9 2k
cbl9     bl9  0 22f
cblb9    blb9 0 22f
xsa9     sae bl9 blb9 dout9 vdd 0 diem_sense_amp
xlatch9  dout9 vdd 0 0 vdd vdd q9 sky130_fd_sc_hd__dlxtp_1

rbl10    blsource  bl10  2k
rblb10   blbsource blb10 2k
cbl10    bl10  0 22f
cblb10   blb10 0 22f
xsa10    sae bl10 blb10 dout10 vdd 0 diem_sense_amp
xlatch10 dout10 vdd 0 0 vdd vdd q10 sky130_fd_sc_hd__dlxtp_1

rbl11    blsource  bl11  2k
rblb11   blbsource blb11 2k
cbl11    bl11  0 22f
cblb11   blb11 0 22f
xsa11    sae bl11 blb11 dout11 vdd 0 diem_sense_amp
xlatch11 dout11 vdd 0 0 vdd vdd q11 sky130_fd_sc_hd__dlxtp_1

rbl12    blsource  bl12  2k
rblb12   blbsource blb12 2k
cbl12    bl12  0 22f
cblb12   blb12 0 22f
xsa12    sae bl12 blb12 dout12 vdd 0 diem_sense_amp
xlatch12 dout12 vdd 0 0 vdd vdd q12 sky130_fd_sc_hd__dlxtp_1

rbl13    blsource  bl13  2k
rblb13   blbsource blb13 2k
cbl13    bl13  0 22f
cblb13   blb13 0 22f
xsa13    sae bl13 blb13 dout13 vdd 0 diem_sense_amp
xlatch13 dout13 vdd 0 0 vdd vdd q13 sky130_fd_sc_hd__dlxtp_1

rbl14    blsource  bl14  2k
rblb14   blbsource blb14 2k
cbl14    bl14  0 22f
cblb14   blb14 0 22f
xsa14    sae bl14 blb14 dout14 vdd 0 diem_sense_amp
xlatch14 dout14 vdd 0 0 vdd vdd q14 sky130_fd_sc_hd__dlxtp_1

rbl15    blsource  bl15  2k
rblb15   blbsource blb15 2k
cbl15    bl15  0 22f
cblb15   blb15 0 22f
xsa15    sae bl15 blb15 dout15 vdd 0 diem_sense_amp
xlatch15 dout15 vdd 0 0 vdd vdd q15 sky130_fd_sc_hd__dlxtp_1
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
  let sae_ff = 1e15*charge/v(vdd)[0]/16
  echo "resolve_ns = $&resolve_ns"
  echo "resolve_margin_ns = $&resolve_margin_ns"
  echo "sae_ff = $&sae_ff"
else
  echo "sa_resolve: a read did not resolve"
end
rusage all
.endc

.end
