* =============================================================
* diem_delay_chain.spice  Self-timing chain with cell-tracking stages
* =============================================================
.subckt diem_delay_chain in wl_replica tap_wl tap_sae tap_cut done wl_replica_b vdd vss

* ------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------

* run gates the foot of every stack and every reset pull-up, so a falling
* input clears all stages at once instead of in sequence. Every pull-up
* that is off in power-down is 0.18 long: at 0.15 the stage inverters
* leaked 656 nA at ff, 85 C, and at 0.25 they slowed the read access at
* ss by 0.75 ns.
* 0.84/1.26 keeps the load on in near that of one kit inverter
xinbufn     in_n     in       vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinbufp     in_n     in       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 2/3 drives the seven stack feet and reset gates in about 50 ps at ss
xrunn       run      in_n     vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrunp       run      in_n     vdd      vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------
* Word-line section
* ------------------------------------------------------------

* Each tracking stage is a NAND of the previous stage and run. Its stack
* has the shape and sizes of the cell's read path in diem_bitcell (access
* device on top, driven like the word line, pull-down below, held on like
* the stored node), so its discharge follows the cell current. A static
* inverter restores the edge. These three stages carry no added load and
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
xinvn3      tap_wl   track3   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp3      tap_wl   track3   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------
* Sense section
* ------------------------------------------------------------

* One stage on the decoder's replica line, which rises through the same
* gated lines and row gate as the word line but ahead of it, because its
* driver carries a tenth of a word line's load. tap_sae opens the
* amplifiers and starts the done section. The replica line falls with
* en_wl, so a keeper pair holds the stage until run falls: the n keeper
* closes the stack around the access device and the weak p keeper stands in
* for the input's hold device.

* stage 4
xaccess4    track4   wl_replica stack4 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlatch4     track4   tap_sae  stack4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown4  stack4   run      vss      vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xreset4     track4   run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42/1 keeper, a twentieth of the stack's current
xkeep4      track4   tap_sae  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
* 3.36 um pull-up drives the tap's 6 fF of wire in about 100 ps at sf
xinvn4      tap_sae  track4   vss      vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xinvp4      tap_sae  track4   vdd      vdd  sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.97 as=0.97 pd=7.3  ps=7.3

* ------------------------------------------------------------
* Precharge release
* ------------------------------------------------------------

* The replica line falls after every word line, so its complement lets the
* control turn the precharge on once the word line is down.
* minimum n device to keep the replica line light, p twice as wide so the
* output rises early in the line's fall and drives the line to the control
xreplica_n  wl_replica_b wl_replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreplica_p  wl_replica_b wl_replica vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------
* Done section, P-weighted
* ------------------------------------------------------------

* This stage has a strong stack, a weak inverter pull-up and a load on its
* output, so its delay is set by the PMOS. The sense-enable gate and the SR
* stage switch through PMOS too. Note that the kit's sf corner has fast
* NMOS and slow PMOS, and without this stage done runs ahead of dout there.
* Its output is tap_cut, which closes the word line in a read, and the
* line to the control is the load that sets its delay.

* stage 5
* 0.84/0.15 pair, strong so the stack is a small share of the delay
xaccess5    track5   tap_sae  stack5   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpulldown5  stack5   run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xreset5     track5   run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold5      track5   tap_sae  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn5      tap_cut  track5   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 0.42/0.18 weak pull-up carries the delay
xinvp5      tap_cut  track5   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------
* Done section, cell-tracking
* ------------------------------------------------------------

* Two tracking stages cover the amplifier and the output-latch setup.

* stage 6
xaccess6    track6   tap_cut  stack6   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown6  stack6   run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset6     track6   run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold6      track6   tap_cut  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.5/1 MOS capacitor sets the stage delay
xload6      vss      track6   vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.15 as=0.15 pd=1.6  ps=1.6
xinvn6      stage6   track6   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp6      stage6   track6   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* stage 7
xaccess7    track7   stage6   stack7   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown7  stack7   run      vss      vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xreset7     track7   run      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold7      track7   stage6   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42/0.5 MOS capacitor, trimmed until resolve_margin held 25 ps at ff
xload7      vss      track7   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn7      done     track7   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvp7      done     track7   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------
* Each net's planned length times the extracted capacitance per um of its
* layer (make wire-cap: li1 0.126, metal1 0.147 fF/um). The group goes
* when the chain is drawn, because LVS refuses ideal elements.
cw_in_n      in_n      vss  0.13f $ 1 um li1, input buffer
cw_run       run       vss  3.09f $ 21 um metal1, past seven stack feet and resets
cw_track1    track1    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack1    stack1    vss  0.13f $ 1 um li1, inside the stack
cw_stage1    stage1    vss  0.38f $ 3 um li1, to the next stage
cw_track2    track2    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack2    stack2    vss  0.13f $ 1 um li1, inside the stack
cw_stage2    stage2    vss  0.38f $ 3 um li1, to the next stage
cw_track3    track3    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack3    stack3    vss  0.13f $ 1 um li1, inside the stack
cw_tap_wl    tap_wl    vss  1.18f $ 8 um metal1, to the chain's edge and the next stage
cw_track4    track4    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack4    stack4    vss  0.13f $ 1 um li1, inside the stack
cw_tap_sae   tap_sae   vss  1.18f $ 8 um metal1, to the chain's edge and the next stage
cw_track5    track5    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack5    stack5    vss  0.13f $ 1 um li1, inside the stack
cw_tap_cut   tap_cut   vss  1.18f $ 8 um metal1, to the chain's edge and the next stage
cw_track6    track6    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack6    stack6    vss  0.13f $ 1 um li1, inside the stack
cw_stage6    stage6    vss  0.38f $ 3 um li1, to the next stage
cw_track7    track7    vss  0.25f $ 2 um li1, stack, reset and inverter
cw_stack7    stack7    vss  0.13f $ 1 um li1, inside the stack
cw_done      done      vss  1.18f $ 8 um metal1, to the chain's edge and the next stage
cw_replica_b wl_replica_b vss 0.38f $ 3 um li1, to the chain's edge
.ends diem_delay_chain
