* xosc_reg amplitude regulator

.subckt xosc_reg XI IBIAS ICORE ENABLE VDD VSS

* bias input and settled output
XMb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 4 units of 2/4, 2.5 uA each
XMo ICORE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 10 units, I_settle 25 uA

* start-up boost, removed as the swing grows
XMs N IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 1 unit, subtracts I_settle/10
XMx N N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 1 unit, excess of the PTAT copy
XMxo ICORE N VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 10 units, same ratio as XMo
XMp3 N PG VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=1 nf=11 ad=6.38 as=6.38 pd=45.32 ps=45.32 $ PTAT copy, 8 units plus 3 that cancel XMr1 at rest
XMr1 N R VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 3x the rectified average, boost gone by 205 mV at tt

* self-biased PTAT pair
XMp1 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 8 units of 2/1
XMp2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 8 units of 2/1
XMn1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ weak inversion at 3.6 uA
XMn2 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=321.16 ps=321.16 $ K = 8
XRp RS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=94.5 $ 67 squares, sets I = Ut ln K / R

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
XCx G1 XI sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ bottom plate on XI, about 0.3 of XI reaches G1
XCa G1 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ small gate swing, so the average rises gently (3x from rest at 300 mV)

* rectified current average
* Average the pulses in a diode whose gate cannot follow them. A diode node that follows 16 MHz averages their logarithm.
XMa C C VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 0.5-2 uA over the working range
XCc1 C VDD sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57 $ bottom plate on VDD, the diode's own reference
XCc2 C VDD sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57 $ two units, since the MIM unit is at most 30 um square
XRf C CF VSS sky130_fd_pr__res_high_po w=0.35 l=500
XCf1 CF VDD sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57 $ about 1 us with XRf, far above the envelope crossover
XCf2 CF VDD sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57
XMa1 R CF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 1:1 copy of XMa
XMrd R R VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ unit of XMr1 and XMr2
XCr R VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ one more ripple pole

* settled current cut past the upper level
* XMmd carries max(0, 5 I_rect - 9.4 uA) and XMco returns 10x that into ICORE, which lowers what the regulator sinks.
XMq Q IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 1 unit, 2.5 uA
XMpq Q Q VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 4 units of 2/1
XMr2 M R VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 5x the rectified average, sets the slope
XMpm M Q VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=15 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ 15 units, 9.4 uA, the upper level
XMmd M M VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 1 unit
XCm M VDD sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ the cut is a small difference of large currents, so its ripple is filtered again
XMco ICORE M VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 10 units, same ratio as XMo

.ends xosc_reg
