* regulator stand-in
.subckt xosc_reg XI ICORE VDD VSS
.ends xosc_reg
