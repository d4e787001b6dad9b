* macro stand-in, extracted
.subckt xosc_top XI XO SCREEN IBIAS CLK VDD VSS
C0 XI VSS 150f
C1 XI XO 0.3f
C2 icore VSS 70f
C3 icore VDD 5f
C4 CLK VSS 6f
.ends
