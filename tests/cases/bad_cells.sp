* resistor widths and multipliers that the cell check must reject

.subckt unit_load a b VSS
XR1 a b VSS sky130_fd_pr__res_high_po w=0.69 l=20
.ends unit_load

.subckt bad_block in out VSS
XR2 in mid VSS sky130_fd_pr__res_high_po w=0.5 l=40 $ between kit widths
XR3 mid out VSS
+ sky130_fd_pr__res_high_po l=40
XLOAD out VSS VSS unit_load m=2
XLOADS out VSS VSS unit_load
.ends bad_block
