DIEM16 header: data-retention voltage of a 4-sigma cell
* =============================================================
* header_drv.sp  hold butterfly of a skewed cell against its supply
* =============================================================

* Word line low and both bitlines at vdd, the most access current that a
* floating bitline can carry into the low node in retention. Only one
* forcing resistor is low at a time, as in the snm testbench.
vdd_bl   vdd_bl   0 {vdd}
vcell    vcell    0 {vdd}
vwl      wl       0 0
xcell    vdd_bl vdd_bl wl vcell 0 diem_bitcell
vforce   force    0 0
rq       force    xcell.q  1e12
rqb      force    xcell.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* -------------------------------------------------------------
* Data-retention voltage of a 4-sigma cell
* -------------------------------------------------------------
* Each device moves by 4 sigma of 55 mV * sqrt(0.42 * 0.15 / (W L)) so
* that q high is the state that goes: the q inverter trips low, the qb
* inverter high, and the leaky access device is the one on the low node.
* delvto already holds the corner's own shift, so the skew is added to it.
let shift_pd = 4 * 0.055 * sqrt(0.063 / (0.63 * 0.15))
let shift_pu = 4 * 0.055 * sqrt(0.063 / (0.42 * 0.25))
let shift_ax = 4 * 0.055
let base = @m.xcell.xpd1.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xcell.xpd1.msky130_fd_pr__nfet_01v8[delvto] = base - shift_pd
let base = @m.xcell.xpd2.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xcell.xpd2.msky130_fd_pr__nfet_01v8[delvto] = base + shift_pd
let base = @m.xcell.xpu1.msky130_fd_pr__pfet_01v8[delvto]
alter @m.xcell.xpu1.msky130_fd_pr__pfet_01v8[delvto] = base + shift_pu
let base = @m.xcell.xpu2.msky130_fd_pr__pfet_01v8[delvto]
alter @m.xcell.xpu2.msky130_fd_pr__pfet_01v8[delvto] = base - shift_pu
let base = @m.xcell.xax1.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xcell.xax1.msky130_fd_pr__nfet_01v8[delvto] = base + shift_ax
let base = @m.xcell.xax2.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xcell.xax2.msky130_fd_pr__nfet_01v8[delvto] = base - shift_ax

* Butterfly curves from 1200 mV down in 10 mV steps, forced in 2 mV steps
let level = 1.2
foreach mv 1200 1190 1180 1170 1160 1150 1140 1130 1120 1110 1100 1090 1080 1070 1060 1050 1040 1030 1020 1010 1000 990 980 970 960 950 940 930 920 910 900 890 880 870 860 850 840 830 820 810 800 790 780 770 760 750 740 730 720 710 700 690 680 670 660 650 640 630 620 610 600 590 580 570 560 550 540 530 520 510 500 490 480 470 460 450 440 430 420 410 400 390 380 370 360 350 340 330 320 310 300 290 280 270 260 250 240 230 220 210 200 190 180 170 160 150
  let level = $mv / 1000
  set top = "$&level"
  alter vcell dc = level
  alter rq = 1e12
  alter rqb = 1
  dc vforce 0 $top 0.002
  wrdata vtc_q_mv$mv v(xcell.q) v(xcell.qb)
  alter rqb = 1e12
  alter rq = 1
  dc vforce 0 $top 0.002
  wrdata vtc_qb_mv$mv v(xcell.q) v(xcell.qb)
end
rusage all
.endc
.end
