* =============================================================
* harness.spice  input drivers, macro and output loads
* =============================================================
* Every input is driven through a kit buffer on vdd_drv, and every output
* is loaded by a kit inverter on vdd_drv, so the macro's own current is
* the current of vdd_macro alone.

* input drivers
xb_clk  clk_in   vss vss vdd_drv vdd_drv clk    sky130_fd_sc_hd__buf_2
xb_cs   cs_in    vss vss vdd_drv vdd_drv cs     sky130_fd_sc_hd__buf_2
xb_pd   pd_in    vss vss vdd_drv vdd_drv pd     sky130_fd_sc_hd__buf_2
xb_we   we_in    vss vss vdd_drv vdd_drv we     sky130_fd_sc_hd__buf_2
xb_a0   addr0_in vss vss vdd_drv vdd_drv addr0  sky130_fd_sc_hd__buf_2
xb_a1   addr1_in vss vss vdd_drv vdd_drv addr1  sky130_fd_sc_hd__buf_2
xb_a2   addr2_in vss vss vdd_drv vdd_drv addr2  sky130_fd_sc_hd__buf_2
xb_d0   din0_in  vss vss vdd_drv vdd_drv din0   sky130_fd_sc_hd__buf_2
xb_d1   din1_in  vss vss vdd_drv vdd_drv din1   sky130_fd_sc_hd__buf_2
xb_d2   din2_in  vss vss vdd_drv vdd_drv din2   sky130_fd_sc_hd__buf_2
xb_d3   din3_in  vss vss vdd_drv vdd_drv din3   sky130_fd_sc_hd__buf_2
xb_d4   din4_in  vss vss vdd_drv vdd_drv din4   sky130_fd_sc_hd__buf_2
xb_d5   din5_in  vss vss vdd_drv vdd_drv din5   sky130_fd_sc_hd__buf_2
xb_d6   din6_in  vss vss vdd_drv vdd_drv din6   sky130_fd_sc_hd__buf_2
xb_d7   din7_in  vss vss vdd_drv vdd_drv din7   sky130_fd_sc_hd__buf_2

* macro
xdut clk cs pd we addr0 addr1 addr2 din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd_macro vss diem

* output loads
xl0 dout0 vss vss vdd_drv vdd_drv load0 sky130_fd_sc_hd__inv_1
xl1 dout1 vss vss vdd_drv vdd_drv load1 sky130_fd_sc_hd__inv_1
xl2 dout2 vss vss vdd_drv vdd_drv load2 sky130_fd_sc_hd__inv_1
xl3 dout3 vss vss vdd_drv vdd_drv load3 sky130_fd_sc_hd__inv_1
xl4 dout4 vss vss vdd_drv vdd_drv load4 sky130_fd_sc_hd__inv_1
xl5 dout5 vss vss vdd_drv vdd_drv load5 sky130_fd_sc_hd__inv_1
xl6 dout6 vss vss vdd_drv vdd_drv load6 sky130_fd_sc_hd__inv_1
xl7 dout7 vss vss vdd_drv vdd_drv load7 sky130_fd_sc_hd__inv_1
