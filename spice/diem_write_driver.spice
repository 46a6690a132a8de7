* =============================================================
* diem_write_driver.spice  column write driver
* =============================================================
* The data-selected NMOS pull-down follows "Semiconductor Memories,
* Lecture 28: Static Random Access Memory (SRAM)", section 28.6.
*
* The wen device sits next to the bitline, so an idle driver adds one
* drain to it and its stack node stays discharged.
.subckt diem_write_driver din wen bl blb vdd vss

* data inverter
xdin_n din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ drives one 1.0 um gate
xdin_p din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, off in standby with din high

* bl pull-down, writes 0
xen_bl    bl        wen   stack_bl  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ flips the cell in 0.1 ns at sf
xdata_bl  stack_bl  din_b vss       vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ matches the wen device

* blb pull-down, writes 1
xen_blb   blb       wen   stack_blb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ as bl side
xdata_blb stack_blb din   vss       vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ as bl side

* ------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------
* Each net's planned length times the extracted capacitance per um of its
* layer (make wire-cap: li1 0.126, metal1 0.147 fF/um). The group goes
* when the write driver is drawn, because LVS refuses ideal elements.
cw_din_b     din_b     vss  0.25f $ 2 um li1, inverter to data gates
cw_stack_bl  stack_bl  vss  0.13f $ 1 um li1, inside the stack
cw_stack_blb stack_blb vss  0.13f $ 1 um li1, inside the stack
.ends diem_write_driver
