* made-up kit cell in the form that Magic extracts, for test_kit_cells.py
.subckt made_up_nand A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 Y A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A VGND 1e-17
Cw1 A VNB 2e-17
Cw2 A VPB 4e-17
Cw3 A VPWR 5e-17
Cw4 VGND VNB 3e-16
Cw5 VPB VPWR 7e-17
Cw6 VGND VPWR 1e-17
Cw7 VNB VPB 2e-17
Cw8 VNB VPWR 4e-17
Cw9 A Y 6e-17
Cw10 Y A 3e-17
Cw11 n1 VNB 5e-17
.ends made_up_nand
