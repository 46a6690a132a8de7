* =============================================================
* harness16.spice  input drivers and output loads of DIEM16
* =============================================================
* Every input is driven through a kit buffer on vdd_drv, and every output
* is loaded by a kit inverter on vdd_drv, so the macro's own current is
* the current of vdd_macro alone. The deck places the macro, xdut.

* input drivers
xb_clk  clk_in    vss vss vdd_drv vdd_drv clk    sky130_fd_sc_hd__buf_2
xb_cs   cs_in     vss vss vdd_drv vdd_drv cs     sky130_fd_sc_hd__buf_2
xb_pd   pd_in     vss vss vdd_drv vdd_drv pd     sky130_fd_sc_hd__buf_2
xb_ret  ret_in    vss vss vdd_drv vdd_drv ret    sky130_fd_sc_hd__buf_2
xb_we   we_in     vss vss vdd_drv vdd_drv we     sky130_fd_sc_hd__buf_2
xb_a0   addr0_in  vss vss vdd_drv vdd_drv addr0  sky130_fd_sc_hd__buf_2
xb_a1   addr1_in  vss vss vdd_drv vdd_drv addr1  sky130_fd_sc_hd__buf_2
xb_a2   addr2_in  vss vss vdd_drv vdd_drv addr2  sky130_fd_sc_hd__buf_2
xb_a3   addr3_in  vss vss vdd_drv vdd_drv addr3  sky130_fd_sc_hd__buf_2
xb_d0   din0_in   vss vss vdd_drv vdd_drv din0   sky130_fd_sc_hd__buf_2
xb_d1   din1_in   vss vss vdd_drv vdd_drv din1   sky130_fd_sc_hd__buf_2
xb_d2   din2_in   vss vss vdd_drv vdd_drv din2   sky130_fd_sc_hd__buf_2
xb_d3   din3_in   vss vss vdd_drv vdd_drv din3   sky130_fd_sc_hd__buf_2
xb_d4   din4_in   vss vss vdd_drv vdd_drv din4   sky130_fd_sc_hd__buf_2
xb_d5   din5_in   vss vss vdd_drv vdd_drv din5   sky130_fd_sc_hd__buf_2
xb_d6   din6_in   vss vss vdd_drv vdd_drv din6   sky130_fd_sc_hd__buf_2
xb_d7   din7_in   vss vss vdd_drv vdd_drv din7   sky130_fd_sc_hd__buf_2
xb_d8   din8_in   vss vss vdd_drv vdd_drv din8   sky130_fd_sc_hd__buf_2
xb_d9   din9_in   vss vss vdd_drv vdd_drv din9   sky130_fd_sc_hd__buf_2
xb_d10  din10_in  vss vss vdd_drv vdd_drv din10  sky130_fd_sc_hd__buf_2
xb_d11  din11_in  vss vss vdd_drv vdd_drv din11  sky130_fd_sc_hd__buf_2
xb_d12  din12_in  vss vss vdd_drv vdd_drv din12  sky130_fd_sc_hd__buf_2
xb_d13  din13_in  vss vss vdd_drv vdd_drv din13  sky130_fd_sc_hd__buf_2
xb_d14  din14_in  vss vss vdd_drv vdd_drv din14  sky130_fd_sc_hd__buf_2
xb_d15  din15_in  vss vss vdd_drv vdd_drv din15  sky130_fd_sc_hd__buf_2

* output loads
xl0  dout0  vss vss vdd_drv vdd_drv load0  sky130_fd_sc_hd__inv_1
xl1  dout1  vss vss vdd_drv vdd_drv load1  sky130_fd_sc_hd__inv_1
xl2  dout2  vss vss vdd_drv vdd_drv load2  sky130_fd_sc_hd__inv_1
xl3  dout3  vss vss vdd_drv vdd_drv load3  sky130_fd_sc_hd__inv_1
xl4  dout4  vss vss vdd_drv vdd_drv load4  sky130_fd_sc_hd__inv_1
xl5  dout5  vss vss vdd_drv vdd_drv load5  sky130_fd_sc_hd__inv_1
xl6  dout6  vss vss vdd_drv vdd_drv load6  sky130_fd_sc_hd__inv_1
xl7  dout7  vss vss vdd_drv vdd_drv load7  sky130_fd_sc_hd__inv_1
xl8  dout8  vss vss vdd_drv vdd_drv load8  sky130_fd_sc_hd__inv_1
xl9  dout9  vss vss vdd_drv vdd_drv load9  sky130_fd_sc_hd__inv_1
xl10 dout10 vss vss vdd_drv vdd_drv load10 sky130_fd_sc_hd__inv_1
xl11 dout11 vss vss vdd_drv vdd_drv load11 sky130_fd_sc_hd__inv_1
xl12 dout12 vss vss vdd_drv vdd_drv load12 sky130_fd_sc_hd__inv_1
xl13 dout13 vss vss vdd_drv vdd_drv load13 sky130_fd_sc_hd__inv_1
xl14 dout14 vss vss vdd_drv vdd_drv load14 sky130_fd_sc_hd__inv_1
xl15 dout15 vss vss vdd_drv vdd_drv load15 sky130_fd_sc_hd__inv_1
