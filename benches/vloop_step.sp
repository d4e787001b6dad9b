xosc VGS/R loop after a small IBIAS step
.param rm=100
.include cells/xosc_top.sp
.include benches/fixture.sp
.include benches/crystal.sp

* steady supply
Vsup vsup 0 {vdd}
Vref vref 0 {vdd}

* bias reference, 5 % up at 1 us
Ibias vref ibias dc 10u pwl(0 10u 1u 10u 1.01u 10.5u)

* screen off
Rscreen screen 0 100

xtop xi xo screen ibias clk vdd 0 xosc_top

.option method=trap

.control
set num_threads=1
save v(xtop.xreg.vx)

* Hold the step at 5 ns, so that a ring of a few MHz is resolved.
tran 5n 21u 0 5n

* VX before the step and its swing 15 us after it
meas tran vx_rest avg v(xtop.xreg.vx) from=0.5u to=1u
meas tran vx_max max v(xtop.xreg.vx) from=16u to=21u
meas tran vx_min min v(xtop.xreg.vx) from=16u to=21u
meas tran vx_early_max max v(xtop.xreg.vx) from=1u to=6u
meas tran vx_early_min min v(xtop.xreg.vx) from=1u to=6u
let ring_mv = (vx_max - vx_min)*1e3
let early_mv = (vx_early_max - vx_early_min)*1e3
echo "VX at rest, its swing over the 5 us after the step, and over 16-21 us:"
print vx_rest early_mv
print ring_mv
.endc
.end
