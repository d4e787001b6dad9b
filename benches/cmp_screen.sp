xosc clock in screen mode at 20 mV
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

* start Lm at 76 uA, 20 mV peak on XI, from the operating point
Istart xi xm1 pwl(0 0.076m 1n 0)

.control
set num_threads=1
save v(xi) v(clk)
* CLK's edges are counted, a crystal cycle each. At 1 ns steps every corner counted the same cycles,
* with the same XI amplitude to 0.01 mV, as at 0.5 ns, in half the CPU time (development runs).
tran 1n 16u 0 1n
wrdata edges.txt v(xi) v(clk)
quit
.endc
.end
