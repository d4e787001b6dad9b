* xosc Pierce core

.subckt xosc_core XI XO ICORE SCREEN SCREEN_B VDD VSS

* ICORE input, cascoded diode
XMWD xd0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.2 ps=31.2 $ replica of the unit switch drop, 3/10 of a unit
XMD xd1 ICORE xd0 VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=3 ad=13.9 as=13.9 pd=97.2 ps=97.2 $ 3 fingers against 10 in a unit, 1:10 in all
XMDC ICORE pcas xd1 VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=3 ad=13.9 as=13.9 pd=97.2 ps=97.2 $ same density as the unit cascodes

* cascode bias
XMP xp1 xp1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ ICORE diode density at the bias branch current
XRCAS xp1 pcas VSS sky130_fd_pr__res_high_po w=0.69 l=258.3 $ 122k, about 0.2 V below the diode
XMK pcas nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of the bias branch

* PMOS source units
XMW1 xw1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=101.2 ps=101.2 $ always on, keeps the units equal
XMS1 xs1 ICORE xw1 VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=10 ad=46.4 as=46.4 pd=321.2 ps=321.2 $ low Vdsat at 150 uA
XMC1 XO pcas xs1 VDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=10 ad=46.4 as=46.4 pd=321.2 ps=321.2 $ 0.45 V stack headroom
XMW2 xw2 SCREEN VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=101.2 ps=101.2 $ under 10 mV at 150 uA
XMS2 xs2 ICORE xw2 VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=10 ad=46.4 as=46.4 pd=321.2 ps=321.2
XMC2 XO pcas xs2 VDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=10 ad=46.4 as=46.4 pd=321.2 ps=321.2
XMW3 xw3 SCREEN VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=101.2 ps=101.2
XMS3 xs3 ICORE xw3 VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=10 ad=46.4 as=46.4 pd=321.2 ps=321.2
XMC3 XO pcas xs3 VDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=10 ad=46.4 as=46.4 pd=321.2 ps=321.2

* NMOS gain units
XMG1 XO gate xn1 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.35 nf=12 ad=34.8 as=34.8 pd=241.2 ps=241.2 $ 10 um fingers, gm/Id near 20 at 120 uA, gm/gds over 80
XMN1 xn1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=201.2 ps=201.2 $ Ron x gm under 0.03
XMG2 XO gate xn2 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.35 nf=12 ad=34.8 as=34.8 pd=241.2 ps=241.2
XMN2 xn2 SCREEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=201.2 ps=201.2
XMG3 XO gate xn3 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.35 nf=12 ad=34.8 as=34.8 pd=241.2 ps=241.2
XMN3 xn3 SCREEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=201.2 ps=201.2

* coupling and feedback
* The metal3 bottom plates of XCC1-8 (5,000 um2 in all) are placed on XI. Their substrate
* capacitance, which the model leaves out, then loads the pin and not the gate, and is part of
* the wire load that the top level puts on XI.
XCC1 gate XI sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 10 pF in all, 14x the gate load
XCC2 gate XI sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC3 gate XI sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC4 gate XI sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC5 gate XI sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC6 gate XI sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC7 gate XI sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC8 gate XI sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRF XI XO VSS sky130_fd_pr__res_high_po w=0.69 l=317.2 $ 150k
XRB amp gate VSS sky130_fd_pr__res_high_po w=0.69 l=210.8 $ 100k, 100x the reactance of Cc at fs
XCA amp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 5.5k at fs against the 100k of Rb, keeps the gate swing off the amplifier output

* XO sense filter
XRS XO sense VSS sky130_fd_pr__res_high_po w=0.69 l=634.8 $ 300k, light load on XO
XCS sense VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, pole near 1 MHz

* reference enable
XMEU1 xe0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=2 ps=2 $ weak pull-up, under 0.6 uA
XMEU2 enable_b VSS xe0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=2 ps=2
XME enable_b nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ twice the bias branch, beats the pull-up

* reference divider, 4/9 of VDD
XMWR xr0 enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ full VDD drive, off with ICORE at zero
XRR1 xr0 xr1 VSS sky130_fd_pr__res_high_po w=0.69 l=126.1 $ 60k units, ratio by count
XRR2 xr1 xr2 VSS sky130_fd_pr__res_high_po w=0.69 l=126.1
XRR3 xr2 xr3 VSS sky130_fd_pr__res_high_po w=0.69 l=126.1
XRR4 xr3 xr4 VSS sky130_fd_pr__res_high_po w=0.69 l=126.1
XRR5 xr4 vref VSS sky130_fd_pr__res_high_po w=0.69 l=126.1
XRR6 vref xr6 VSS sky130_fd_pr__res_high_po w=0.69 l=126.1
XRR7 xr6 xr7 VSS sky130_fd_pr__res_high_po w=0.69 l=126.1
XRR8 xr7 xr8 VSS sky130_fd_pr__res_high_po w=0.69 l=126.1
XRR9 xr8 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=126.1
XCR vref VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, quiet reference

* error amplifier bias
XMB1 nbias ICORE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ about 1/22 of ICORE, no cascode so the bias has no zero-current state
XMB3 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ long, for matching at 1.6 uA
XMT1 xt1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ half the bias each, split so the degeneration drops no DC
XMT2 xt2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* error amplifier
XMSENSE xa1 sense xt1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ weak inversion, keeps the tail saturated at 0.72 V
XMREF xa2 vref xt2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ equal to XMSENSE
XRDEG xt1 xt2 VSS sky130_fd_pr__res_high_po w=0.69 l=567.2 $ 268k, sets the loop crossover near 100 kHz
XML1 xa1 xa1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ long, low offset
XML2 xa2 xa2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMO1 amp xa1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ quarter of the load, sets the output current
XMO2 xa3 xa2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMO3 xa3 xa3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ output swing down to 0.1 V
XMO4 amp xa3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

.ends xosc_core
