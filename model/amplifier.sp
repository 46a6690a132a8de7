DIEM model amplifier: regeneration from two bitline splits
* =============================================================
* amplifier.sp  sense amplifier resolve time against split
* =============================================================
* Two columns are read at once, one with a small split and one with a
* large one, each on floating precharged bitlines with the column's own
* load. The split is coupled in after the precharge turns off, as a
* cell would pull it, and measured at sae. A prior read of the other
* sign sets the SR stages, so both outputs move in the measured read.

* supply
vdd_macro vdd 0 {vdd}
vss       vss 0 0

.param wire   = 6.2f  $ 5.2 fF extracted on bl0 of the drawn array, 1 fF to the column circuits
.param couple = 5f
.param small  = 0.15  $ about 60 mV of split
.param large  = 0.6   $ about 240 mV of split

* -------------------------------------------------------------
* Shared control
* -------------------------------------------------------------
xwloff  vss vss vss vdd vdd wloff sky130_fd_sc_hd__buf_2
xwenoff vss vss vss vdd vdd wen   sky130_fd_sc_hd__buf_2
xdinoff vss vss vss vdd vdd din   sky130_fd_sc_hd__buf_2

v_pre   prein 0 pwl(0 0 1n 0 1.1n {vdd} 3.2n {vdd} 3.3n 0 4.5n 0 4.6n {vdd})
xprebuf prein vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_4
cw_pre  pre_n vss 10.47f

* sae as in the control block: a gate into the buf_6 driver
v_sae   saein 0 pwl(0 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0 5.4n 0 5.5n {vdd})
xsaedrv saein vss vss vdd vdd sae_raw sky130_fd_sc_hd__buf_2
xsaebuf sae_raw vss vss vdd vdd sae sky130_fd_sc_hd__buf_6
cw_sae  sae vss 4.40f

* -------------------------------------------------------------
* Two columns
* -------------------------------------------------------------
.subckt model_column sae pre_n wloff wen din stepbl stepblb out vdd vss
xcell0 bl blb wloff vdd vss diem_bitcell
xcell1 bl blb wloff vdd vss diem_bitcell
xcell2 bl blb wloff vdd vss diem_bitcell
xcell3 bl blb wloff vdd vss diem_bitcell
xcell4 bl blb wloff vdd vss diem_bitcell
xcell5 bl blb wloff vdd vss diem_bitcell
xcell6 bl blb wloff vdd vss diem_bitcell
xcell7 bl blb wloff vdd vss diem_bitcell
xpre   pre_n bl blb vdd     diem_precharge
xwrite din wen bl blb vdd vss diem_write_driver
xsense sae bl blb out vdd vss diem_sense_amp
xlatch out vdd vss vss vdd vdd q sky130_fd_sc_hd__dlxtp_1
ccouplebl  stepbl  bl  {couple}
ccoupleblb stepblb blb {couple}
cwirebl    bl  vss {wire - couple}
cwireblb   blb vss {wire - couple}
.ends model_column

* The prior read pulls blb down and reads 1. The measured read pulls bl
* down and reads 0, so both outputs fall.
v_prior   stepprior 0 pwl(0 0 1.3n 0 1.4n {-large} 3.5n {-large} 3.6n 0)
v_small   stepsmall 0 pwl(0 0 4.8n 0 4.9n {-small})
v_large   steplarge 0 pwl(0 0 4.8n 0 4.9n {-large})
xsmall sae pre_n wloff wen din stepsmall stepprior out_small vdd vss model_column
xlarge sae pre_n wloff wen din steplarge stepprior out_large vdd vss model_column

* six more amplifiers load sae as in the macro
xsa2 sae vdd vdd out2 vdd vss diem_sense_amp
xsa3 sae vdd vdd out3 vdd vss diem_sense_amp
xsa4 sae vdd vdd out4 vdd vss diem_sense_amp
xsa5 sae vdd vdd out5 vdd vss diem_sense_amp
xsa6 sae vdd vdd out6 vdd vss diem_sense_amp
xsa7 sae vdd vdd out7 vdd vss diem_sense_amp

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
save vdd sae out_small out_large xsmall.bl xsmall.blb xlarge.bl xlarge.blb
tran 2p 9n

let half = v(vdd)[0]/2
set halfvalue = "$&half"
let fire = -1
let small_out = -1
let large_out = -1
meas tran fire      when v(sae)=$halfvalue       rise=1 td=5n
meas tran small_out when v(out_small)=$halfvalue fall=1 td=5n
meas tran large_out when v(out_large)=$halfvalue fall=1 td=5n
if (fire gt 0) & (small_out gt fire) & (large_out gt fire)
  meas tran small_bl  find v(xsmall.bl)  at=$&fire
  meas tran small_blb find v(xsmall.blb) at=$&fire
  meas tran large_bl  find v(xlarge.bl)  at=$&fire
  meas tran large_blb find v(xlarge.blb) at=$&fire
  let split_small = small_blb - small_bl
  let split_large = large_blb - large_bl
  let resolve_small = 1e9*(small_out - fire)
  let resolve_large = 1e9*(large_out - fire)
  echo "split_small = $&split_small"
  echo "split_large = $&split_large"
  echo "resolve_small = $&resolve_small"
  echo "resolve_large = $&resolve_large"
else
  echo "amplifier: an output did not resolve"
end
rusage all
.endc
.end
