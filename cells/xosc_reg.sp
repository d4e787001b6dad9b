* xosc_reg amplitude regulator

.subckt xosc_reg XI IBIAS ICORE ENABLE VDD VSS

* bias input and settled output
XMb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 4 units of 2/4, 2.5 uA each
XMo ICORE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 10 units, I_settle 25 uA

* start-up current above the settled one
XMs N IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 1 unit, subtracts I_settle/10
XMx N N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 1 unit, excess of the PTAT copy
XMxo ICORE N VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 10 units, same ratio as XMo
XMp3 SW PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ PTAT copy, 8 units
XMsw N CB SW VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ cuts the copy past threshold

* self-biased PTAT pair
XMp1 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 8 units of 2/1
XMp2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 8 units of 2/1
XMn1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ weak inversion at 3.6 uA
XMn2 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=321.16 ps=321.16 $ K = 8
XRp RS VSS VSS sky130_fd_pr__res_high_po w=1 l=67 $ sets I = Ut ln K / R

* enable and start from IBIAS
* Without IBIAS, XMpu pulls D high and XMhold clamps NG, so the self-biased pair cannot start from leakage.
XMd D IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMpu D VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=2 ps=2 $ weak pull-up, about 0.1 uA
XMhold NG D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMk PG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=2 ps=2 $ kick, about 0.25 uA

* comparator enable, high while IBIAS flows
XMenp ENABLE D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=2 ps=2 $ slow D edge, long to limit crowbar current
XMenn ENABLE D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=2 ps=2

* rectifier pair
XMp4 G2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 1 unit, I_r = I_p / 8
XM2 G2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ AC-grounded half
XM1 C G1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ swing-fed half, equal to XM2
XCg2 G2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ AC ground
XRb G2 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ gate bias, high-pass near 0.7 MHz
XCx XI G1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ coupling
XCa G1 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ divider sets threshold

* reference against the rectified current
* Average the rectified pulses as a current on XCc. A diode load would average their logarithm and undo the rectification.
XMq Q IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 1 unit, 2.5 uA
XMpq Q Q VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMpc C Q VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XCc C VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ averages the rectified pulses

* filter and switch drive
XRf C CF VSS sky130_fd_pr__res_high_po w=0.35 l=500
XCf CF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 1 us with XRf
XMip CB CF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMin CB CF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

.ends xosc_reg
