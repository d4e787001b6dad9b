* xosc squaring comparator

.subckt xosc_cmp XI ENABLE OUT VDD VSS

* bias reference
* The diode into a resistor has no zero-current state, so the block needs no start-up circuit and starts on any ENABLE edge, however slow.
xmref vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ tail mirror unit
xrtop1 vbp top1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop2 top1 vm VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrbot vm bot VSS sky130_fd_pr__res_high_po w=0.35 l=100

* power-down
* With ENABLE low the reference branch is cut, every mirror gate goes to VDD and o2 is held high, so OUT rests low.
* The gain-stage mirror is cut too, because o2 held high would otherwise feed it backwards through xm4 and xm3.
xmcut bot ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 % of the branch resistance
xmfoot foot ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ shared by both mirror halves, so it adds no mismatch
xmoff vbp ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2.0 ps=2.0
xmrest o2 ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2.0 ps=2.0

* input bias
xrp1 vm p1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrp2 p1 p2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrp3 p2 inp VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrn1 vm n1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrn2 n1 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrn3 n2 inn VSS sky130_fd_pr__res_high_po w=0.35 l=100

* coupling
xcin inp XI sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 500 fF, three times the pair gate
xcref inn VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ same network, AC-grounded

* preamplifier
xmtailp tailp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ 6x reference, twice the gain stage, for the halved loads
xm1 pa inp tailp VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=97.16 ps=97.16 $ weak inversion, offset
xm2 pb inn tailp VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=97.16 ps=97.16 $ weak inversion, offset
* Each load is two resistors in parallel. Half the resistance at twice the tail current keeps the gain
* and the gain-stage input level, and puts the pole on pa and pb, which the drawn wiring had brought
* near fs, twice as high.
xrla1 pa VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrla2 pa VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrlb1 pb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrlb2 pb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100

* hysteresis
* The output steers a small mirror of the reference into one load resistor, which shifts the preamplifier's threshold.
xmhys hs vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=20 nf=1 ad=0.46 as=0.46 pd=4.36 ps=4.36 $ sized for 2.2 mV at XI into the halved loads
xmhp pb outb hs VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16 $ switch
xmhn pa OUT hs VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16 $ switch

* gain stage
xmtailg tailg vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 3x reference
xm3 d1 pa tailg VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ offset divided by preamplifier gain
xm4 o2 pb tailg VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ offset divided by preamplifier gain
xmbleed1 d1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ half reference, mirror never off
xmbleed2 o2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ balances xmbleed1
xm5 d1 d1 foot VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ mirror, small node
xm6 o2 d1 foot VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ mirror, equal edge currents

* output inverter
xmpo OUT o2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 nf=1 ad=0.38 as=0.38 pd=3.76 ps=3.76 $ long, o2 high sits below VDD
xmno OUT o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2.0 ps=2.0 $ threshold inside the o2 swing

* switch drive
* The pb switch needs a full-swing gate, because the high level of o2 stays below VDD.
xmpb outb OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2.0 ps=2.0 $ minimum
xmnb outb OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2.0 ps=2.0 $ minimum

.ends xosc_cmp
