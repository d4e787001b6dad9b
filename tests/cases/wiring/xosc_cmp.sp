* comparator stand-in
.subckt xosc_cmp XI VDD VSS
.ends xosc_cmp
