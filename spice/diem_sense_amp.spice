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

* Inverters isolate the latch from the SR stage. Without them the gate that
* switches kicks its input through the gate capacitance and biases the
* amplifier toward the last result by up to 80 mV. Both sides are the same,
* and both rest low after every reset whatever dout holds.

* Every pull-up that is off in power-down is the kit cells' high-threshold
* pfet, which leaks 0.09 nA per um at ff, 85 C against 1.4 nA for
* pfet_01v8 at 0.18, and keeps more drive than pfet_01v8 at 0.2.

* isolation inverters
* 1/0.15 pull-up, since set and reset rise on it
xsetinvn     set    outl   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsetinvp     set    outl   vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetinvn   reset  outr   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xresetinvp   reset  outr   vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set inversion
* 0.84/0.15 pull-down, since only the fall of setn is timed
xsetninvn    setn   set    vss    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsetninvp    setn   set    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output drivers
* Each side drives dout on its own, so a 0 passes two gates after the
* latch and a 1 three, against four and three through a NAND pair.
* 3/0.15 pull-up, since a 1 is the later edge at ff and fs
xpullup      dout   setn   vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpulldown    dout   reset  vss    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* keeper
* The driver that switches also cuts the keeper's opposing half, so the
* drivers never fight it and the keeper can be of minimum size.
xkeepinvn    doutb  dout   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepinvp    doutb  dout   vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepn       dout   doutb  keepn  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepgaten   keepn  setn   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepp       dout   doutb  keepp  vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepgatep   keepp  reset  vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------
* Each net's planned length times the extracted capacitance per um of its
* layer (make wire-cap: li1 0.126, metal1 0.147 fF/um). The group goes
* when the amplifier is drawn, because LVS refuses ideal elements.
cw_xl        xl        vss  0.25f $ 2 um li1, input drain to latch
cw_xr        xr        vss  0.25f $ 2 um li1, input drain to latch
cw_outl      outl      vss  0.50f $ 4 um li1, latch, resets and inverter
cw_outr      outr      vss  0.50f $ 4 um li1, latch, resets and inverter
cw_tail      tail      vss  0.38f $ 3 um li1, tail to input sources
cw_set       set       vss  0.25f $ 2 um li1, inverter to inverter
cw_setn      setn      vss  0.38f $ 3 um li1, inverter to pull-up and keeper
cw_reset     reset     vss  0.38f $ 3 um li1, inverter to pull-down and keeper
cw_dout      dout      vss  0.25f $ 2 um li1, drivers and keeper
cw_doutb     doutb     vss  0.13f $ 1 um li1, inside the keeper
cw_keepn     keepn     vss  0.13f $ 1 um li1, inside the stack
cw_keepp     keepp     vss  0.13f $ 1 um li1, inside the stack
.ends diem_sense_amp
