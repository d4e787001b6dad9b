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
* The drawn core and regulator bring their own wiring and MIM bottom plates in their extracted
* netlists. What stays here is the comparator's share and the routing between the blocks and to the pins.
Cwire_xi XI VSS 30f $ comparator's MIM bottom plate (250 um2 at 12.4 aF/um2) and about 350 um of routing to the pin and three blocks
Cwire_xo XO VSS 15f $ about 200 um of routing from the core to the pin
Cwire_xixo XI XO 2f $ the pin routes where they leave the core side by side
Cwire_icore icore VSS 20f $ route from the regulator to the core
Cwire_cmp cmp_out VSS 10f $ comparator output and its route to the clock driver
Cwire_clkn clk_n VSS 5f $ between the two clock inverters
Cwire_screen screen_b VSS 5f $ route from the SCREEN buffer to the core
Cwire_enable enable VSS 5f $ route from the regulator to the comparator
.ends xosc_top
