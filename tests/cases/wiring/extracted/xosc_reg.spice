* regulator stand-in, extracted
.subckt xosc_reg XI ICORE VDD VSS
C0 XI VSS 10f
C1 ICORE VDD 5f
.ends
