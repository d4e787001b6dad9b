* xosc_top, extracted by Magic, cut down to a few nets
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
C0 A Y 4.4e-16
.ends
.subckt xosc_top XI XO SCREEN IBIAS CLK VDD VSS
X0 xcmp_inp XI sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X1 cmp_out VSS VSS VDD VDD clk_n sky130_fd_sc_hd__inv_2
Cw0 XI XO 1.4e-16
Cw1 XI VSS 1.5656e-13
Cw2 VSS XI 4f
Cw3 XI xcore_gate 0.45p
Cw4 XO VSS 3.28245e-14
Cw5 XO
+ icore 5.3e-15
Cw6 cmp_out VSS 1.2e-14
Cw7 VSS VSS 1e-12
.ends
