* core stand-in, extracted
.subckt xosc_core XI XO ICORE VDD VSS
C0 XI VSS 100f
C1 XI XO 0.1f
C2 ICORE VSS 50f
.ends
