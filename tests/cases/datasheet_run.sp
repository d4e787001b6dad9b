* run at tt, 1.8 V, 27 C
.include cells.spice
.subckt xosc_top XI XO SCREEN IBIAS CLK VDD VSS
xcore XI XO icore screen_i screen_b VDD VSS xosc_core
xreg XI IBIAS icore enable VDD VSS xosc_reg
xcmp XI enable cmp_out VDD VSS xosc_cmp
xclk1 cmp_out VSS VSS VDD VDD clk_n sky130_fd_sc_hd__inv_2
.ends xosc_top
xtop xi xo screen ibias clk vdd 0 xosc_top
.end
