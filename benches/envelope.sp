xosc envelope from a small motional current to settled
.param rm=100
.include cells/xosc_top.sp
.include benches/fixture.sp
.include benches/crystal.sp

xtop xi xo screen ibias clk vdd 0 xosc_top
Vsup vsup 0 {vdd}
Vref vref 0 {vdd}
Ibias vref ibias 10u
Rscreen screen 0 100

* start Lm at 0.57 mA, about 150 mV peak on XI, from the operating point
Istart xi xm1 pwl(0 0.57m 1n 0)

.control
set num_threads=1
save v(xi)
tran 0.5n 600u 0 0.5n
wrdata envelope.txt v(xi)
quit
.endc
.end
