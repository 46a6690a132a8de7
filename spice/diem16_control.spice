* =============================================================
* diem16_control.spice  clock gate, registers, timing and sleep
* =============================================================
.subckt diem16_control clk cs pd ret we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ tap_wl tap_sae tap_cut done wl_replica_b
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15
+ clk_g pre_n en_wl wen sae addr_q0 addr_q1 addr_q2 addr_q3
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ sleep vdd vss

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
xff_a3  clk_g addr3 vss vss vdd vdd addr_q3  sky130_fd_sc_hd__dfxtp_1
xff_we  clk_g we    vss vss vdd vdd we_q     sky130_fd_sc_hd__dfxtp_1

* write-data clock
* Only a write needs din, so the data registers get a second gate that
* samples we while clk_g is low. The _4 drive keeps clk_w close behind
* clk_g with sixteen registers on it, because the din hold time grows by
* its delay.
xclkgate_w clk_g we vss vss vdd vdd clk_w  sky130_fd_sc_hd__dlclkp_4
xff_d0   clk_w din0  vss vss vdd vdd din_q0  sky130_fd_sc_hd__dfxtp_1
xff_d1   clk_w din1  vss vss vdd vdd din_q1  sky130_fd_sc_hd__dfxtp_1
xff_d2   clk_w din2  vss vss vdd vdd din_q2  sky130_fd_sc_hd__dfxtp_1
xff_d3   clk_w din3  vss vss vdd vdd din_q3  sky130_fd_sc_hd__dfxtp_1
xff_d4   clk_w din4  vss vss vdd vdd din_q4  sky130_fd_sc_hd__dfxtp_1
xff_d5   clk_w din5  vss vss vdd vdd din_q5  sky130_fd_sc_hd__dfxtp_1
xff_d6   clk_w din6  vss vss vdd vdd din_q6  sky130_fd_sc_hd__dfxtp_1
xff_d7   clk_w din7  vss vss vdd vdd din_q7  sky130_fd_sc_hd__dfxtp_1
xff_d8   clk_w din8  vss vss vdd vdd din_q8  sky130_fd_sc_hd__dfxtp_1
xff_d9   clk_w din9  vss vss vdd vdd din_q9  sky130_fd_sc_hd__dfxtp_1
xff_d10  clk_w din10 vss vss vdd vdd din_q10 sky130_fd_sc_hd__dfxtp_1
xff_d11  clk_w din11 vss vss vdd vdd din_q11 sky130_fd_sc_hd__dfxtp_1
xff_d12  clk_w din12 vss vss vdd vdd din_q12 sky130_fd_sc_hd__dfxtp_1
xff_d13  clk_w din13 vss vss vdd vdd din_q13 sky130_fd_sc_hd__dfxtp_1
xff_d14  clk_w din14 vss vss vdd vdd din_q14 sky130_fd_sc_hd__dfxtp_1
xff_d15  clk_w din15 vss vss vdd vdd din_q15 sky130_fd_sc_hd__dfxtp_1
xrd     we_q        vss vss vdd vdd rd_q     sky130_fd_sc_hd__inv_2

* -------------------------------------------------------------
* Access pulse
* -------------------------------------------------------------
* act = clk_g & !done ends by itself, so a clock parked high leaves
* no word line, write driver or amplifier on.
xact      done clk_g vss vss vdd vdd act         sky130_fd_sc_hd__and2b_2

* -------------------------------------------------------------
* Precharge
* -------------------------------------------------------------
* Off from the rising act until the word line is down, and in power-down,
* as in DIEM's control. buf_8 for the 48 precharge gates of sixteen
* columns.
xpre_close act wl_keep pd             vss vss vdd vdd wl_closed sky130_fd_sc_hd__a21oi_1
xpre_nand  wl_replica_b wl_closed     vss vss vdd vdd pre_raw   sky130_fd_sc_hd__nand2_1
xpre_buf   pre_raw                    vss vss vdd vdd pre_n     sky130_fd_sc_hd__buf_8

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
* buf_4 for sixteen write drivers
xwen_buf  wen_raw      vss vss vdd vdd wen      sky130_fd_sc_hd__buf_4

* -------------------------------------------------------------
* Sense enable
* -------------------------------------------------------------
* two inversions from tap_sae, an inv_8 for sixteen amplifiers. tap_sae
* takes A, next to the output, as in DIEM's control. On sixteen amplifiers
* that input loads the tap a little more, so sae is no earlier than from
* C of a nand3b_4 (design note 7.12).
xsae_nand tap_sae act rd_q vss vss vdd vdd sae_n    sky130_fd_sc_hd__nand3_4
xsae_inv  sae_n            vss vss vdd vdd sae      sky130_fd_sc_hd__inv_8

* -------------------------------------------------------------
* Output latches
* -------------------------------------------------------------
* Open from done, which the chain raises after the amplifiers and the SR
* stage have resolved, until the chain resets on the falling clock. The SR
* stage does not move in that window, so dout moves at most once in a read
* and never shows the SR stage's power-up state.
xq_and    rd_q done vss vss vdd vdd q_open  sky130_fd_sc_hd__and2_4
xq0  sa0  q_open vss vss vdd vdd dout0   sky130_fd_sc_hd__dlxtp_1
xq1  sa1  q_open vss vss vdd vdd dout1   sky130_fd_sc_hd__dlxtp_1
xq2  sa2  q_open vss vss vdd vdd dout2   sky130_fd_sc_hd__dlxtp_1
xq3  sa3  q_open vss vss vdd vdd dout3   sky130_fd_sc_hd__dlxtp_1
xq4  sa4  q_open vss vss vdd vdd dout4   sky130_fd_sc_hd__dlxtp_1
xq5  sa5  q_open vss vss vdd vdd dout5   sky130_fd_sc_hd__dlxtp_1
xq6  sa6  q_open vss vss vdd vdd dout6   sky130_fd_sc_hd__dlxtp_1
xq7  sa7  q_open vss vss vdd vdd dout7   sky130_fd_sc_hd__dlxtp_1
xq8  sa8  q_open vss vss vdd vdd dout8   sky130_fd_sc_hd__dlxtp_1
xq9  sa9  q_open vss vss vdd vdd dout9   sky130_fd_sc_hd__dlxtp_1
xq10 sa10 q_open vss vss vdd vdd dout10  sky130_fd_sc_hd__dlxtp_1
xq11 sa11 q_open vss vss vdd vdd dout11  sky130_fd_sc_hd__dlxtp_1
xq12 sa12 q_open vss vss vdd vdd dout12  sky130_fd_sc_hd__dlxtp_1
xq13 sa13 q_open vss vss vdd vdd dout13  sky130_fd_sc_hd__dlxtp_1
xq14 sa14 q_open vss vss vdd vdd dout14  sky130_fd_sc_hd__dlxtp_1
xq15 sa15 q_open vss vss vdd vdd dout15  sky130_fd_sc_hd__dlxtp_1

* -------------------------------------------------------------
* Retention
* -------------------------------------------------------------
* sleep opens the array's header. It waits for act to fall and for the
* replica line to fall after the word line, so pd and ret rising inside
* an access leave the word line and the write on the full supply. Either
* pd or ret falling closes the header at once.
xidle     act wl_replica_b vss vss vdd vdd idle     sky130_fd_sc_hd__and2b_1
xsleep    pd ret idle      vss vss vdd vdd sleep    sky130_fd_sc_hd__and3_2
.ends diem16_control
