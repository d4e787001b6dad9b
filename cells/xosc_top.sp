* xosc top level
.subckt xosc_top XI XO SCREEN IBIAS CLK VDD VSS

* oscillator blocks
xcore XI XO icore screen_i screen_b VDD VSS xosc_core
xreg XI IBIAS icore enable VDD VSS xosc_reg
xcmp XI enable cmp_out VDD VSS xosc_cmp

* screen pull-down and buffers
XMPULL SCREEN VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 7.0 uA at tt, 7.4 uA at ff_125C_1v98 while the tester drives SCREEN high
xscreen1 SCREEN VSS VSS VDD VDD screen_b sky130_fd_sc_hd__inv_1
xscreen2 screen_b VSS VSS VDD VDD screen_i sky130_fd_sc_hd__inv_1

* clock drivers
xclk1 cmp_out VSS VSS VDD VDD clk_n sky130_fd_sc_hd__inv_2
xclk2 clk_n VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_4

* estimated wire loads
* The drawn blocks bring their own wiring and MIM bottom plates in their extracted netlists. What
* stays here is the wiring between the blocks and to the pins, set to the extracted macro's
* top-level share of each net (make wiring).
Cwire_xi XI VSS 54f $ the bottom-edge bus and the column up to the comparator and regulator trunks
Cwire_xo XO VSS 2f $ the core's XO trunk runs straight down to its pin
Cwire_xixo XI XO 0.004f
Cwire_icore icore VSS 37f
Cwire_cmp cmp_out VSS 12f
Cwire_clkn clk_n VSS 2f
Cwire_clk CLK VSS 6f
Cwire_screen SCREEN VSS 8f
Cwire_screen_b screen_b VSS 14f
Cwire_screen_i screen_i VSS 10f
Cwire_enable enable VSS 22f
Cwire_ibias IBIAS VSS 18f
.ends xosc_top
