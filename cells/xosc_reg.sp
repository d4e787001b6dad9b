* xosc_reg amplitude regulator

.subckt xosc_reg XI IBIAS ICORE ENABLE VDD VSS

* IBIAS input
XMb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 4 units of 2/4, 2.5 uA each

* start current until the cut
* The class-C Gm falls as 1/A, so twenty times the rectified excess is added as the swing grows.
* Without it a weak crystal grew from 200 mV to the set point in about 300 us.
* Some 60 % comes from IBIAS and the rest from the PTAT pair, so the slow cold corner still has the
* current that a weak crystal needs at the set point, and the fast cold one keeps the screen ratio.
XMq Q IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 1 unit, 2.5 uA
XMpq Q Q VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 8 units of 2/1
XMpn N Q VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=1 nf=7 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 7 units, 2.2 uA
XMp3 N PG VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 3 units, 3/8 Ip, rises with temperature
XMx N N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 2 units of 2/4
XMxo ICORE N VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 nf=20 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 20 units, ICORE = 10 x XMx, 0.3 V of compliance
XMab N CF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 4 units, 2 I_rect, raises ICORE as the swing grows
XMnr N S2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 4 units, 2 I_r, so the rise starts from zero at rest

* self-biased PTAT pair
XMp1 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ 8 units of 4/2, long for matching
XMp2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ 8 units of 4/2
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
* XM2 is held at I_r by a servo with its drain on a replica of C, so both halves see one VDS at
* every supply. A plain diode gave 6 % more rectified current from 1.62 to 1.98 V.
XMp4 G2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 1 unit, I_r = Ip / 8
XM2 C2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ reference half, 80 um2 for offset
XM1 C G1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ swing-fed half, equal to XM2
XMa2 C2 C2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ replica of XMa
XMa3 S2 C2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ copy of XM2's current
XMn3 S2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 2 units
XMn4 G2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ returns it to G2 against XMp4
XCg2 G2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ AC ground, and the servo's dominant pole near 1 MHz
XRb G2 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ gate bias, high-pass near 0.7 MHz
XCx G1 XI sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ bottom plate on XI, about 0.3 of XI reaches G1
XCa G1 VSS sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ small gate swing, so the set point rests on n Ut and not on VGS

* rectified current average
* Average the pulses in a diode whose gate cannot follow them. A diode node that follows 16 MHz averages their logarithm.
XMa C C VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 0.5-3 uA over the working range
XCc1 C VDD sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57 $ bottom plate on VDD, the diode's own reference
XCc2 C VDD sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57 $ two units, since the MIM unit is at most 30 um square
XRf C CF VSS sky130_fd_pr__res_high_po w=0.35 l=500
XCf1 CF VDD sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57 $ about 1 us with XRf, far above the envelope crossover
XCf2 CF VDD sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57

* set-point current, VGS over a resistor
* The loop holds XMva's VGS at Ip/8 across XRv. VB and VX each put a pole near 5 MHz, so the
* loop's gain is kept near 600, VD carries 3.6 pF as the dominant pole and XRz adds a zero near 3 MHz.
XMvl VD PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 1 unit, Ip/8 into XMva
XMva VD VX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ CTAT VGS near 0.6 V
XMvc VB VD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ turns the loop; strong inversion takes its gm from 34 to 15 uS, 0.15 V of VDS margin at ss_n40C_1v62
XMvd VB VB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 2 units of 1 uA
XMvp VX VB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 2 units, feeds XRv
XRv VX VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1228.5 $ 13 bars of XRp's size, about 280k and 2 uA
XRz VD VZ VSS sky130_fd_pr__res_high_po w=0.35 l=15 $ about 14k; more pushes the crossover up into the VB and VX poles
XCv1 VZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv2 VZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMvhold VD D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ holds the loop off without IBIAS, which PG's leakage would start
XMvt T VB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 2 units, VGS/R into the threshold diode
XMtd T T VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ unit of XMtn, same VDS as XMmd
XMts T S2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ takes I_r/2 back out, so the threshold falls faster with temperature

* ICORE cut past the set point
* M is a diode node, so the sinks from it keep the VDS of their references at every supply.
* XMmd carries max(0, 5 I_rect - I_thr), and XMcut takes three times that from the start current.
XMak M CF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 10 units, 5x the rectified average
XMtn M T VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 3 units, the threshold I_thr
XMmd M M VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 1 unit
XCm M VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ filters the ripple on the difference once more
XCr N VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ one more ripple pole, near 6 MHz
XMcut N M VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 3 units, 30 uA of ICORE for each uA past the threshold

.ends xosc_reg
