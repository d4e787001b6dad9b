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

.control
set num_threads=1
save v(xi) v(clk) @m.xtop.xcore.xmd.msky130_fd_pr__pfet_01v8[id]
tran 0.5n 110u 0 0.5n
wrdata edges.txt v(xi) v(clk)
wrdata icore.txt v(xi) @m.xtop.xcore.xmd.msky130_fd_pr__pfet_01v8[id]
quit
.endc
.end
