* core stand-in
.subckt xosc_core XI XO ICORE VDD VSS
.ends xosc_core
