* sa_offset.sp  sense amplifier input offset by bisection
* =============================================================

* Every run reads a 1 first and then the split under test, so the amplifier
* starts from a real reset after a resolved read.
.param dropbl   = 0
.param dropblb  = 0
.param priorsplit = 0.2

* ------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------
vsup    vdd 0 {vdd}

* bitlines near vdd through source impedance
vbl     blsource  0 pwl(0 {vdd}              2.2n {vdd} 2.3n {vdd - dropbl})
vblb    blbsource 0 pwl(0 {vdd - priorsplit} 2.2n {vdd - priorsplit} 2.3n {vdd - dropblb})
rbl     blsource  bl  2k
rblb    blbsource blb 2k
cbl     bl  0 20f
cblb    blb 0 20f

* sense enable, prior read then test read
vsaein  saein 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 3n 0 3.1n {vdd})
xsaebuf saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
csae    sae 0 30f

* ------------------------------------------------------------
* Amplifier and output latch
* ------------------------------------------------------------
xsa     sae bl blb dout vdd 0 diem_sense_amp
xlatch  dout vdd 0 0 vdd vdd q sky130_fd_sc_hd__dlxtp_1

.control
set num_threads=1
save v(dout) v(vdd)

* ends of the search range
set range = 0.15
set failed = 0
alterparam dropbl = 0
alterparam dropblb = $range
reset
tran 5p 5n
let half = v(vdd)[0]/2
set halfvalue = "$&half"
let window = (time gt 2.8e-9) & (time lt 2.9e-9)
let priorread = vecmin(v(dout) + 10*(1 - window))
if priorread lt $halfvalue
  set failed = 1
end
let doutvalue = v(dout)[length(v(dout))-1]
if doutvalue lt $halfvalue
  set failed = 1
end
destroy all

alterparam dropbl = $range
alterparam dropblb = 0
reset
tran 5p 5n
let doutvalue = v(dout)[length(v(dout))-1]
if doutvalue gt $halfvalue
  set failed = 1
end
destroy all

* bisection on v(bl) - v(blb)
if $failed eq 0
  set low  = -$range
  set high = $range
  repeat 14
    let middle = ($low + $high)/2
    set middlevalue = "$&middle"
    if middle ge 0
      let drop = middle
      alterparam dropbl = 0
      alterparam dropblb = $&drop
    else
      let drop = -middle
      alterparam dropbl = $&drop
      alterparam dropblb = 0
    end
    reset
    tran 5p 5n
    let doutvalue = v(dout)[length(v(dout))-1]
    if doutvalue gt $halfvalue
      set high = $middlevalue
    else
      set low = $middlevalue
    end
    destroy all
  end
  let offset = 1000*($low + $high)/2
  echo "offset_mv = $&offset"
else
  echo "sa_offset: the amplifier misses a read at the ends of the range"
end
.endc

.end
