DIEM sense amplifier input offset on floating bitlines
* =============================================================
* sa_offset.sp  amplifier input offset by bisection
* =============================================================

* Every run precharges the column, lets it float and reads a 1, then
* precharges it again, lets it float, sets the split under test and
* reads that. The amplifier therefore starts from a real reset after a
* resolved read, and its kickback lands on bitlines that nothing holds.
.param wire      = 6.2f  $ 5.2 fF extracted on bl0 of the drawn array, 1 fF to the column circuits
.param couple    = 5f    $ share of the wire that couples the split in
.param priorstep = 0.8   $ source step of the prior read, about 210 mV of split at ss

* ------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------
vsup    vdd 0 {vdd}

xwloff  0   0 0 vdd vdd wloff sky130_fd_sc_hd__buf_2
xwenoff 0   0 0 vdd vdd wen   sky130_fd_sc_hd__buf_2
xdinoff 0   0 0 vdd vdd din   sky130_fd_sc_hd__buf_2

* precharge released at 1.1 ns and 4.6 ns, on again between the reads
vprein  prein 0 pwl(0 0 1n 0 1.1n {vdd} 3.2n {vdd} 3.3n 0 4.5n 0 4.6n {vdd})
xprebuf prein 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
cprewire pre_n 0 10.47f

* sense enable, prior read then the read under test
vsaein  saein 0 pwl(0 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0 5.4n 0 5.5n {vdd})
xsaedrv saein 0 0 vdd vdd sae_raw sky130_fd_sc_hd__buf_2
xsaebuf sae_raw 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8
csaewire sae 0 4.40f

* ------------------------------------------------------------
* Column under test
* ------------------------------------------------------------
xcell0 bl blb wloff vdd 0 diem_bitcell
xcell1 bl blb wloff vdd 0 diem_bitcell
xcell2 bl blb wloff vdd 0 diem_bitcell
xcell3 bl blb wloff vdd 0 diem_bitcell
xcell4 bl blb wloff vdd 0 diem_bitcell
xcell5 bl blb wloff vdd 0 diem_bitcell
xcell6 bl blb wloff vdd 0 diem_bitcell
xcell7 bl blb wloff vdd 0 diem_bitcell
.ic v(xcell0.q)=0 v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell3.qb)=0
+ v(xcell4.q)=0 v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell7.qb)=0

xpre    pre_n bl blb vdd          diem_precharge
xwrite  din wen bl blb vdd 0      diem_write_driver
xsa     sae bl blb dout vdd 0     diem_sense_amp
xlatch  dout vdd 0 0 vdd vdd q    sky130_fd_sc_hd__dlxtp_1

* ------------------------------------------------------------
* Bitline wire and split
* ------------------------------------------------------------
* Part of each line's wire goes to a step source instead of ground. The
* split is then set on a floating line, with no device that has mismatch
* of its own, and the line keeps its whole load. The search below sets the
* last value of each step source, the step under test, by alter.
vstepbl   stepblsource  0 pwl(0 0 4.8n 0 4.9n 0)
vstepblb  stepblbsource 0 pwl(0 0 1.3n 0 1.4n {-priorstep} 3.5n {-priorstep} 3.6n 0 4.8n 0 4.9n 0)
ccouplebl  stepblsource  bl  {couple}
ccoupleblb stepblbsource blb {couple}
cwirebl   bl  0 {wire - couple}
cwireblb  blb 0 {wire - couple}

* ------------------------------------------------------------
* Rest of the sae and pre_n nets
* ------------------------------------------------------------
* The other seven columns as in the macro. Their amplifier inputs sit at
* vdd, since only their sae load matters here.
xsa1 sae vdd vdd dout1 vdd 0 diem_sense_amp
xsa2 sae vdd vdd dout2 vdd 0 diem_sense_amp
xsa3 sae vdd vdd dout3 vdd 0 diem_sense_amp
xsa4 sae vdd vdd dout4 vdd 0 diem_sense_amp
xsa5 sae vdd vdd dout5 vdd 0 diem_sense_amp
xsa6 sae vdd vdd dout6 vdd 0 diem_sense_amp
xsa7 sae vdd vdd dout7 vdd 0 diem_sense_amp

xpre1 pre_n vdd vdd vdd diem_precharge
xpre2 pre_n vdd vdd vdd diem_precharge
xpre3 pre_n vdd vdd vdd diem_precharge
xpre4 pre_n vdd vdd vdd diem_precharge
xpre5 pre_n vdd vdd vdd diem_precharge
xpre6 pre_n vdd vdd vdd diem_precharge
xpre7 pre_n vdd vdd vdd diem_precharge

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

* bypass: a device whose terminal voltages moved less than the solver's
* tolerances keeps its last evaluation. Over the 100 samples at ss no
* offset moved by more than one bisection step (0.5 mV).
.option bypass=1

.control
set num_threads=1
save v(vdd) v(sae) v(bl) v(blb) v(dout) v(xsa.outl) v(xsa.outr)

* The search runs on the source step, and the split is read from the
* bitlines as sae starts to rise, so the figure is the split at the flip.
* Close to the flip the latch can take over 1 ns to resolve and dout
* still shows the prior read, so the decision is read from the latch
* outputs at the end of the run, 1.5 ns after sae. The step sources are
* altered in place, so no trial pays for a reset. A range of 0.2 V is
* about 50 mV of split at ss, five times the offset's sigma and above the
* largest of the 100 samples (34.5 mV).
*
* The first trial is at zero step. The search then steps away from it by
* an eighth of the range, doubling the distance until the decision flips,
* and bisects that bracket down to 0.4 V / 256, about 0.4 mV of split.
* Every step tried lies on the grid of a bisection of the whole range, so
* the bracket found is the one that 8 bisections from both ends find, in
* 6 to 11 trials in place of 10. A sample whose flip lies beyond the range
* fails, and so does a trial at an end of the range that does not resolve
* to the right value at dout.
set range = 0.2
let scratch = 2*$range/256
set resolution = "$&scratch"
let scratch = $range/8
set reach = "$&scratch"
set probe = 0
set failed = 0
set searching = 1
set havelow = 0
set havehigh = 0
set low = 0
set high = 0
set splitlow = 0
set splithigh = 0

* The search state lives in shell variables, because destroy all removes
* every vector of the trials. 11 trials reach any flip inside the range.
repeat 11
  if $searching = 1
    let stepvalue = $probe
    * a positive step lowers blb, a negative one bl; the step is the last
    * value of each source, index 5 of vstepbl and 13 of vstepblb
    let pwlbl = @vstepbl[pwl]
    let pwlblb = @vstepblb[pwl]
    if stepvalue ge 0
      let pwlbl[5] = 0
      let pwlblb[13] = -stepvalue
    else
      let pwlbl[5] = stepvalue
      let pwlblb[13] = 0
    end
    alter @vstepbl[pwl] = pwlbl
    alter @vstepblb[pwl] = pwlblb
    tran 20p 7n

    let half = v(vdd)[0]/2
    let start = 0.1*v(vdd)[0]
    let split = v(bl) - v(blb)
    let splitnow = 1e3
    let prior = -1
    meas tran splitnow find split when v(sae)=start rise=2 >> meas.log
    meas tran prior min v(dout) from=4n to=5.4n >> meas.log
    let last = length(time) - 1
    let decision = v(xsa.outr)[last] gt v(xsa.outl)[last]
    let read = v(dout)[last] gt half
    let resolved = abs(v(xsa.outl)[last] - v(xsa.outr)[last]) gt half
    let atend = abs($probe) ge $range - $resolution/4
    let bad = (splitnow gt 1) | (prior lt half)
    let badend = atend & ((resolved = 0) | (read ne decision))
    set decided = "$&decision"
    set splitthis = "$&splitnow"
    set endtrial = "$&atend"
    if (bad = 1) | (badend = 1)
      set failed = 1
      set searching = 0
    end
    destroy all

    if $decided = 1
      set high = $probe
      set havehigh = 1
      set splithigh = $splitthis
    else
      set low = $probe
      set havelow = 1
      set splitlow = $splitthis
    end

    * expand until the decision flips, then bisect
    if $searching = 1
      if ($havelow = 1) & ($havehigh = 1)
        if $high - $low lt 1.5*$resolution
          set searching = 0
        else
          let scratch = ($low + $high)/2
          set probe = "$&scratch"
        end
      else
        if $endtrial = 1
          set failed = 1
          set searching = 0
        else
          if $havehigh = 1
            let scratch = -$reach
          else
            let scratch = $reach
          end
          set probe = "$&scratch"
          let scratch = 2*$reach
          set reach = "$&scratch"
        end
      end
    end
  end
end

if $searching = 1
  set failed = 1
end
if $failed = 0
  let offset_mv = 1000*($splitlow + $splithigh)/2
  echo "offset_mv = $&offset_mv"
else
  echo "sa_offset: a prior read or an end of the range was read wrong, or a measure failed"
end
rusage all
.endc

.end
