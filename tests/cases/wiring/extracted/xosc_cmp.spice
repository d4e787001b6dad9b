* comparator stand-in, extracted
.subckt xosc_cmp XI VDD VSS
.ends
