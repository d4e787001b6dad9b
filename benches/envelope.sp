xosc envelope from below the regulator threshold to settled
.param rm=100
.include cells/xosc_top.sp
.include benches/fixture.sp
.include benches/crystal.sp

xtop xi xo screen ibias clk vdd 0 xosc_top
Vsup vsup 0 {vdd}
Vref vref 0 {vdd}
Ibias vref ibias 10u
Rscreen screen 0 100

* start Lm at 0.76 mA, about 200 mV peak on XI, from the operating point
* This lies below the upper level of the regulator, where it starts to cut I_settle, at every corner.
Istart xi xm1 pwl(0 0.76m 1n 0)

.control
set num_threads=1
save v(xi)
tran 0.5n 200u 0 0.5n
wrdata envelope.txt v(xi)
quit
.endc
.end
