* =============================================================
* diem_delay_chain.spice  Self-timing chain with cell-tracking stages
* =============================================================
.subckt diem_delay_chain in tap_wl tap_cut tap_sae done vdd vss

* ------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------

* run gates the foot of every stack and every reset pull-up, so a falling
* input clears all stages at once instead of in sequence. Every pull-up
* that is off in power-down is 0.18 long: at 0.15 the fifteen stage
* inverters leaked 656 nA at ff, 85 C, and at 0.25 they slowed the read
* access at ss by 0.75 ns.
* 0.84/1.26 keeps the load on in near that of one kit inverter
xinbufn     in_n     in       vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinbufp     in_n     in       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
* 2/3 drives the 14 stack feet and reset gates in about 50 ps at ss
xrunn       run      in_n     vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrunp       run      in_n     vdd      vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------
* Word-line section
* ------------------------------------------------------------

* Each tracking stage is a NAND of the previous stage and run. Its stack
* has the shape and sizes of the cell's read path in diem_bitcell (access
* device on top, driven like the word line, pull-down below, held on like
* the stored node), so its discharge follows the cell current. A static
* inverter restores the edge. These five stages carry no added load and
* follow the logic delay of the address flip-flops and precharge release.

* stage 1
* access 0.42/0.15 and pull-down 0.63/0.15, as in diem_bitcell
xaccess1    track1   run      stack1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown1  stack1   run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
* 0.42/0.15 reset pull-up clears the node within 0.2 ns at ss
xreset1     track1   run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.84/0.15 inverter, fast fall for the reset edge
xinvn1      stage1   track1   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp1      stage1   track1   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* stage 2
xaccess2    track2   stage1   stack2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown2  stack2   run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset2     track2   run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum hold pull-up keeps the node static while the stage input is low
xhold2      track2   stage1   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn2      stage2   track2   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp2      stage2   track2   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* stage 3
xaccess3    track3   stage2   stack3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown3  stack3   run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset3     track3   run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold3      track3   stage2   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn3      stage3   track3   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp3      stage3   track3   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* stage 4
xaccess4    track4   stage3   stack4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown4  stack4   run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset4     track4   run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold4      track4   stage3   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn4      stage4   track4   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp4      stage4   track4   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* stage 5
xaccess5    track5   stage4   stack5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown5  stack5   run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset5     track5   run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold5      track5   stage4   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn5      tap_wl   track5   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp5      tap_wl   track5   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------
* Sense section
* ------------------------------------------------------------

* A MOS capacitor on each tracking node makes the N-stack discharge the
* larger part of the delay, so tap_sae follows the cell current that sets
* the bitline split. The loads are set at sf, where the word line rises
* slowest against the chain, for about 400 mV there: the mismatch spread
* of the split is near 90 mV sigma, and the split_low_end row holds the
* worst of 16 samples at 110 mV. tap_cut, one stage ahead of tap_sae,
* closes the word line in a read.

* stage 6
xaccess6    track6   tap_wl   stack6   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown6  stack6   run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset6     track6   run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold6      track6   tap_wl   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.85/1 MOS capacitor sets the stage delay
xload6      vss      track6   vss      vss  sky130_fd_pr__nfet_01v8 w=0.85 l=1    ad=0.25 as=0.25 pd=2.28 ps=2.28
xinvn6      stage6   track6   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp6      stage6   track6   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* stage 7
xaccess7    track7   stage6   stack7   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown7  stack7   run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset7     track7   run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold7      track7   stage6   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload7      vss      track7   vss      vss  sky130_fd_pr__nfet_01v8 w=0.85 l=1    ad=0.25 as=0.25 pd=2.28 ps=2.28
xinvn7      tap_cut  track7   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp7      tap_cut  track7   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* stage 8
xaccess8    track8   tap_cut  stack8   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown8  stack8   run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset8     track8   run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold8      track8   tap_cut  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload8      vss      track8   vss      vss  sky130_fd_pr__nfet_01v8 w=0.85 l=1    ad=0.25 as=0.25 pd=2.28 ps=2.28
xinvn8      tap_sae  track8   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp8      tap_sae  track8   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------
* Done section, P-weighted
* ------------------------------------------------------------

* This stage has a strong stack, a weak inverter pull-up and a load on its
* output, so its delay is set by the PMOS. The sense-enable gate and the SR
* stage switch through PMOS too. Note that the kit's sf corner has fast
* NMOS and slow PMOS, and without this stage done runs ahead of dout there.

* stage 9
* 0.84/0.15 pair, strong so the stack is a small share of the delay
xaccess9    track9   tap_sae  stack9   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpulldown9  stack9   run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xreset9     track9   run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold9      track9   tap_sae  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.6/1 MOS capacitor sets the stage delay
xload9      vss      stage9   vss      vss  sky130_fd_pr__nfet_01v8 w=0.6  l=1    ad=0.17 as=0.17 pd=1.78 ps=1.78
xinvn9      stage9   track9   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 0.42/0.18 weak pull-up carries the delay
xinvp9      stage9   track9   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------
* Done section, cell-tracking
* ------------------------------------------------------------

* Five tracking stages cover the amplifier and the output-latch setup.

* stage 10
xaccess10   track10  stage9   stack10  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown10 stack10  run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset10    track10  run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold10     track10  stage9   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.5/1 MOS capacitor sets the stage delay
xload10     vss      track10  vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.14 as=0.14 pd=1.58 ps=1.58
xinvn10     stage10  track10  vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp10     stage10  track10  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* stage 11
xaccess11   track11  stage10  stack11  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown11 stack11  run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset11    track11  run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold11     track11  stage10  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload11     vss      track11  vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.14 as=0.14 pd=1.58 ps=1.58
xinvn11     stage11  track11  vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp11     stage11  track11  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* stage 12
xaccess12   track12  stage11  stack12  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown12 stack12  run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset12    track12  run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold12     track12  stage11  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload12     vss      track12  vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.14 as=0.14 pd=1.58 ps=1.58
xinvn12     stage12  track12  vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp12     stage12  track12  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* stage 13
xaccess13   track13  stage12  stack13  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown13 stack13  run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset13    track13  run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold13     track13  stage12  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload13     vss      track13  vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.14 as=0.14 pd=1.58 ps=1.58
xinvn13     stage13  track13  vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp13     stage13  track13  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* stage 14
xaccess14   track14  stage13  stack14  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown14 stack14  run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset14    track14  run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold14     track14  stage13  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload14     vss      track14  vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.14 as=0.14 pd=1.58 ps=1.58
xinvn14     done     track14  vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp14     done     track14  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26


* ------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------
* Each net's planned length times the extracted capacitance per um of its
* layer (make wire-cap: li1 0.126, metal1 0.147 fF/um). The group goes
* when the chain is drawn, because LVS refuses ideal elements.
cw_in_n      in_n      vss  0.13f $ 1 um li1, input buffer
cw_run       run       vss  4.41f $ 30 um metal1, past fourteen stack feet and resets
cw_track1    track1    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack1    stack1    vss  0.13f $ 1 um li1, inside the stack
cw_stage1    stage1    vss  0.38f $ 3 um li1, to the next stage
cw_track2    track2    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack2    stack2    vss  0.13f $ 1 um li1, inside the stack
cw_stage2    stage2    vss  0.38f $ 3 um li1, to the next stage
cw_track3    track3    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack3    stack3    vss  0.13f $ 1 um li1, inside the stack
cw_stage3    stage3    vss  0.38f $ 3 um li1, to the next stage
cw_track4    track4    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack4    stack4    vss  0.13f $ 1 um li1, inside the stack
cw_stage4    stage4    vss  0.38f $ 3 um li1, to the next stage
cw_track5    track5    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack5    stack5    vss  0.13f $ 1 um li1, inside the stack
cw_tap_wl    tap_wl    vss  1.18f $ 8 um metal1, to the chain's edge and the next stage
cw_track6    track6    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack6    stack6    vss  0.13f $ 1 um li1, inside the stack
cw_stage6    stage6    vss  0.38f $ 3 um li1, to the next stage
cw_track7    track7    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack7    stack7    vss  0.13f $ 1 um li1, inside the stack
cw_tap_cut   tap_cut   vss  1.18f $ 8 um metal1, to the chain's edge and the next stage
cw_track8    track8    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack8    stack8    vss  0.13f $ 1 um li1, inside the stack
cw_tap_sae   tap_sae   vss  1.18f $ 8 um metal1, to the chain's edge and the next stage
cw_track9    track9    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack9    stack9    vss  0.13f $ 1 um li1, inside the stack
cw_stage9    stage9    vss  0.38f $ 3 um li1, to the next stage
cw_track10   track10   vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack10   stack10   vss  0.13f $ 1 um li1, inside the stack
cw_stage10   stage10   vss  0.38f $ 3 um li1, to the next stage
cw_track11   track11   vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack11   stack11   vss  0.13f $ 1 um li1, inside the stack
cw_stage11   stage11   vss  0.38f $ 3 um li1, to the next stage
cw_track12   track12   vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack12   stack12   vss  0.13f $ 1 um li1, inside the stack
cw_stage12   stage12   vss  0.38f $ 3 um li1, to the next stage
cw_track13   track13   vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack13   stack13   vss  0.13f $ 1 um li1, inside the stack
cw_stage13   stage13   vss  0.38f $ 3 um li1, to the next stage
cw_track14   track14   vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack14   stack14   vss  0.13f $ 1 um li1, inside the stack
cw_done      done      vss  1.18f $ 8 um metal1, to the chain's edge and the next stage
.ends diem_delay_chain
