* =============================================================
* diem_control.spice  clock gate, input registers and access timing
* =============================================================
.subckt diem_control clk cs pd we addr0 addr1 addr2
+ din0 din1 din2 din3 din4 din5 din6 din7
+ tap_wl tap_sae tap_cut done wl_replica_b sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7
+ clk_g pre_n en_wl wen sae addr_q0 addr_q1 addr_q2
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss

* -------------------------------------------------------------
* Clock gate
* -------------------------------------------------------------
* pd and cs are sampled by the gate's latch while clk is low, so clk_g
* stays low from the first rising edge with pd high.
xgate_en  pd cs vss vss vdd vdd gate_en       sky130_fd_sc_hd__and2b_1
xclkgate  clk gate_en vss vss vdd vdd clk_g   sky130_fd_sc_hd__dlclkp_2

* -------------------------------------------------------------
* Input registers
* -------------------------------------------------------------
* Clocked by clk_g so that nothing toggles in power-down. The macro's
* hold time therefore includes the clock-gate delay.
xff_a0  clk_g addr0 vss vss vdd vdd addr_q0  sky130_fd_sc_hd__dfxtp_1
xff_a1  clk_g addr1 vss vss vdd vdd addr_q1  sky130_fd_sc_hd__dfxtp_1
xff_a2  clk_g addr2 vss vss vdd vdd addr_q2  sky130_fd_sc_hd__dfxtp_1
xff_we  clk_g we    vss vss vdd vdd we_q     sky130_fd_sc_hd__dfxtp_1

* write-data clock
* Only a write needs din, so the data registers get a second gate that
* samples we while clk_g is low. It hangs on clk_g rather than clk, which
* stops in power-down, so it adds nothing to the power-down current with
* the clock running. The din hold time grows by its delay, so the macro's
* 1.0 ns hold must cover clk_g and clk_w together.
xclkgate_w clk_g we vss vss vdd vdd clk_w  sky130_fd_sc_hd__dlclkp_1
xff_d0  clk_w din0  vss vss vdd vdd din_q0   sky130_fd_sc_hd__dfxtp_1
xff_d1  clk_w din1  vss vss vdd vdd din_q1   sky130_fd_sc_hd__dfxtp_1
xff_d2  clk_w din2  vss vss vdd vdd din_q2   sky130_fd_sc_hd__dfxtp_1
xff_d3  clk_w din3  vss vss vdd vdd din_q3   sky130_fd_sc_hd__dfxtp_1
xff_d4  clk_w din4  vss vss vdd vdd din_q4   sky130_fd_sc_hd__dfxtp_1
xff_d5  clk_w din5  vss vss vdd vdd din_q5   sky130_fd_sc_hd__dfxtp_1
xff_d6  clk_w din6  vss vss vdd vdd din_q6   sky130_fd_sc_hd__dfxtp_1
xff_d7  clk_w din7  vss vss vdd vdd din_q7   sky130_fd_sc_hd__dfxtp_1
xrd     we_q        vss vss vdd vdd rd_q     sky130_fd_sc_hd__inv_1

* -------------------------------------------------------------
* Access pulse
* -------------------------------------------------------------
* act = clk_g & !done ends by itself, so a clock parked high leaves
* no word line, write driver or amplifier on.
xact      done clk_g vss vss vdd vdd act         sky130_fd_sc_hd__and2b_2

* -------------------------------------------------------------
* Precharge
* -------------------------------------------------------------
* Off from the rising act until the word line is down, and in power-down.
* wl_closed rises as en_wl falls, at tap_cut in a read and with act in a
* write. The decoder's replica line falls after every word line, as little
* as 10 ps after it at ff, and the chain's inverter on that line, this
* nand2 and the buffer take 0.2 ns more before the precharge conducts.
xpre_close act wl_keep pd             vss vss vdd vdd wl_closed sky130_fd_sc_hd__a21oi_1
xpre_nand  wl_replica_b wl_closed     vss vss vdd vdd pre_raw   sky130_fd_sc_hd__nand2_1
xpre_buf   pre_raw                    vss vss vdd vdd pre_n     sky130_fd_sc_hd__buf_4

* -------------------------------------------------------------
* Word-line enable and write enable
* -------------------------------------------------------------
* In a read the word line is closed by tap_cut, which the chain raises a
* stage after tap_sae so that the word line is fully up first. A write
* keeps the word line until act ends. wen follows en_wl, not act, so it
* waits for we_q and din_q to settle.
xwl_cut   rd_q tap_cut vss vss vdd vdd wl_keep  sky130_fd_sc_hd__nand2_1
xwl_and   wl_keep act tap_wl vss vss vdd vdd en_wl sky130_fd_sc_hd__and3_2
xwen_and  en_wl we_q   vss vss vdd vdd wen_raw  sky130_fd_sc_hd__and2_1
xwen_buf  wen_raw      vss vss vdd vdd wen      sky130_fd_sc_hd__buf_1

* -------------------------------------------------------------
* Sense enable
* -------------------------------------------------------------
* two inversions from tap_sae, an inv_8 for eight amplifiers, which raises
* sae about 60 ps sooner than an inv_4 at sf. tap_sae is the last input to
* arrive, so it takes A, the device next to the output.
* On C of a nand3b_2, at the foot of the stack, sae rose about 7 ps later
* at ff, 1.62 V, 85 C (design note 7.11).
xsae_nand tap_sae act rd_q vss vss vdd vdd sae_n    sky130_fd_sc_hd__nand3_4
xsae_inv  sae_n            vss vss vdd vdd sae      sky130_fd_sc_hd__inv_8

* -------------------------------------------------------------
* Output latches
* -------------------------------------------------------------
* Open from done, which the chain raises after the amplifiers and the SR
* stage have resolved, until the chain resets on the falling clock. The SR
* stage does not move in that window, so dout moves at most once in a read
* and never shows the SR stage's power-up state.
xq_and    rd_q done vss vss vdd vdd q_open  sky130_fd_sc_hd__and2_2
xq0  sa0 q_open vss vss vdd vdd dout0  sky130_fd_sc_hd__dlxtp_1
xq1  sa1 q_open vss vss vdd vdd dout1  sky130_fd_sc_hd__dlxtp_1
xq2  sa2 q_open vss vss vdd vdd dout2  sky130_fd_sc_hd__dlxtp_1
xq3  sa3 q_open vss vss vdd vdd dout3  sky130_fd_sc_hd__dlxtp_1
xq4  sa4 q_open vss vss vdd vdd dout4  sky130_fd_sc_hd__dlxtp_1
xq5  sa5 q_open vss vss vdd vdd dout5  sky130_fd_sc_hd__dlxtp_1
xq6  sa6 q_open vss vss vdd vdd dout6  sky130_fd_sc_hd__dlxtp_1
xq7  sa7 q_open vss vss vdd vdd dout7  sky130_fd_sc_hd__dlxtp_1
.ends diem_control
