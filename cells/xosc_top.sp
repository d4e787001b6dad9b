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
* XI carries the metal3 bottom plates of the coupling caps (core, regulator, comparator), which the kit's model leaves out.
* At 12.4 aF/um2 over substrate their 5,500 um2 add about 70 fF of the 150 fF on XI.
Cwire_xi XI VSS 150f
Cwire_xo XO VSS 60f
Cwire_xixo XI XO 10f
Cwire_icore icore VSS 20f
Cwire_cmp cmp_out VSS 10f
Cwire_clkn clk_n VSS 5f
Cwire_screen screen_b VSS 5f
Cwire_enable enable VSS 5f
.ends xosc_top
