* two cells of a made-up variant for the retention figure tests
.subckt diem_header sleep vdd vdda vss
xswitch vdda sleep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25
xclamp  vdd  vdd  vdda vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
xgate   sleep_b sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdecap  vss vdda vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
.ends diem_header
.subckt diem16_control clk pd ret sleep
+ vdd vss
xff_a0 clk pd vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
xq0 pd clk vss vss vdd vdd d sky130_fd_sc_hd__dlxtp_1
xinv pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1
xff_we clk clk_b pd held rd_q we_q vdd vss diem16_control_flop
xdata0 clk clk_b pd din_q0 vdd vss diem16_control_latch
xaddr0 clk clk_b pd pd addr_q0 vdd vss diem16_control_address
.ends diem16_control
