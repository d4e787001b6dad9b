* xosc bench fixture

* crystal shunt capacitance
C0 xi xo 5p

* load capacitors
Cload_xi xi 0 24p
Cload_xo xo 0 24p

* pad, ESD and bond estimate
Cpad_xi xi 0 1.5p
Cpad_xo xo 0 1.5p
Cpad_pins xi xo 0.2p

* bias reference impedance
Rbias ibias 0 10meg
Cbias ibias 0 1p

* supply resistance
Rsup vsup vdd 1

* clock load
Xload clk 0 0 vload vload load_out sky130_fd_sc_hd__inv_4
Cclk clk 0 100f
Vload vload 0 {vdd}
