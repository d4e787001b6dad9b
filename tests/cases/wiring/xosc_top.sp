* xosc top level, cut down to two blocks and one kit cell
.subckt xosc_top XI XO SCREEN IBIAS CLK VDD VSS
xcore XI XO icore VDD VSS xosc_core
xreg XI icore VDD VSS xosc_reg
xclk1 icore VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_2
XMPULL SCREEN VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwire_xi XI VSS 30f
Cwire_xixo XI XO 2f
Cwire_icore icore VSS 20f
.ends xosc_top
