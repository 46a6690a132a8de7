* =============================================================
* diem_sense_amp.spice  Latch sense amplifier with SR hold
* =============================================================
.subckt diem_sense_amp sae bl blb dout vdd vss

* ------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------

* tail switch
* 2/0.15 is stronger than the input pair, so the pair sets the current
xtail  tail sae  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* The pair sets most of the offset, and its gate capacitance kicks both
* bitlines down as the tail opens. 3.5/0.25 gives 4.8 mV per device by the
* kit's mismatch formula and keeps the sigma near 11 mV at ss. 3/0.25 took
* it to 12 mV. L=0.25 resolves faster than a longer pair of the same area.
xinl   xl   bl   tail vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.25 ad=1.02 as=1.02 pd=7.58 ps=7.58
xinr   xr   blb  tail vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.25 ad=1.02 as=1.02 pd=7.58 ps=7.58

* latch pairs
* With the inputs near vdd the pair has little gain before the latch fires,
* so the latch offset reaches the input almost whole. Each pair keeps an
* area of 0.5 um2 (7 mV N, 8 mV P per device) at L=0.25, which regenerates
* about four times faster than 1/0.5 and keeps the outputs off mid-rail.
xlnl   outl outr xl   vss sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnr   outr outl xr   vss sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpl   outl outr vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpr   outr outl vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset and equaliser
* 0.42/0.15 restores every node within 0.5 ns at ss and keeps the sae load
* low. The equaliser makes the reset symmetric, so the last result leaves
* no offset behind.
xrol   outl sae  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xror   outr sae  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreq   outl sae  outr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrxl   xl   sae  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrxr   xr   sae  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------
* SR hold stage
* ------------------------------------------------------------

* Buffers isolate the latch from the SR stage. Without them the NAND that
* switches kicks its input through the gate capacitance and biases the
* amplifier toward the last result by up to 80 mV.
xbufs  outl vss vss vdd vdd setn   sky130_fd_sc_hd__buf_1
xbufr  outr vss vss vdd vdd resetn sky130_fd_sc_hd__buf_1

xsrs   setn   doutb vss vss vdd vdd dout  sky130_fd_sc_hd__nand2_1
xsrr   resetn dout  vss vss vdd vdd doutb sky130_fd_sc_hd__nand2_1


* ------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------
* Each net's planned length times the extracted capacitance per um of its
* layer (make wire-cap: li1 0.126, metal1 0.147 fF/um). The group goes
* when the amplifier is drawn, because LVS refuses ideal elements.
cw_xl        xl        vss  0.25f $ 2 um li1, input drain to latch
cw_xr        xr        vss  0.25f $ 2 um li1, input drain to latch
cw_outl      outl      vss  0.50f $ 4 um li1, latch, resets and buffer
cw_outr      outr      vss  0.50f $ 4 um li1, latch, resets and buffer
cw_tail      tail      vss  0.38f $ 3 um li1, tail to input sources
cw_setn      setn      vss  0.25f $ 2 um li1, buffer to NAND
cw_resetn    resetn    vss  0.25f $ 2 um li1, buffer to NAND
cw_doutb     doutb     vss  0.25f $ 2 um li1, NAND to NAND
.ends diem_sense_amp
