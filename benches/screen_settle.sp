xosc ICORE and CLK in screen mode from 200 mV
.param rm=100
.include cells/xosc_top.sp
.include benches/fixture.sp
.include benches/crystal.sp

xtop xi xo screen ibias clk vdd 0 xosc_top
Vsup vsup 0 {vdd}
Vref vref 0 {vdd}
Ibias vref ibias 10u
Vscreen screen_drive 0 pulse(0 {vdd} 0 1n 1n 1 2)
Rscreen screen_drive screen 100

* start Lm at 0.76 mA, about 200 mV peak on XI, from the operating point
Istart xi xm1 pwl(0 0.76m 1n 0)

* CLK's edges are counted, a crystal cycle each, and no edge time is read, so the truncation
* tolerance is looser than ngspice's 7, as in the envelope bench: it drops the shorter steps and
* rejected points at CLK's edges.
.option trtol=20

.control
set num_threads=1

* name the fingers of the core's diode
* Extraction renumbers the core's devices and splits them into fingers, so they are looked up in
* the netlist of this run by their nets.
shell python3 $ROOT/xosc/probes.py probes.ctl xtop.xcore xosc_core icore_id=XMD:id --netlist cells.spice --netlist run.sp
source probes.ctl

* Neither a frequency nor a duty is read, so the step is the largest at which the crystal's
* known-answer decay test still holds within 2 %. ICORE is read over the last 20 us of an 80 us
* run: cut at 80 us, the records of the CI run of commit 948b8e2 (110 us) drift by 0.12-0.47 %
* against 0.11-0.42 % over their last 20 us, with every cycle clean.
save v(xi) v(clk) $icore_id_vectors
tran 2.5n 80u 0 2.5n
wrdata edges.txt v(xi) v(clk)
let icore = $icore_id
wrdata icore.txt v(xi) icore
quit
.endc
.end
