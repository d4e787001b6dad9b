xosc supply current with IBIAS at zero
.param rm=100
.csparam vclk={vdd/2}
.include cells/xosc_top.sp
.include benches/fixture.sp
.include benches/crystal.sp

* steady supply, no bias reference
Vsup vsup 0 {vdd}

* screen off
Rscreen screen 0 100

xtop xi xo screen ibias clk vdd 0 xosc_top

.option method=trap

.control
set num_threads=1
save i(vsup) v(clk)

* Read the current from a transient that starts at the operating point, because a failed
* operating point can leave a loop half on. Nothing switches, so a 20 ns step loses nothing.
tran 20n 40u 0 20n

* idle current and CLK level
meas tran iearly avg i(vsup) from=20u to=30u
meas tran ilate avg i(vsup) from=30u to=40u
meas tran clk_max_v max v(clk) from=20u to=40u
let idd_off_ua = -ilate*1e6
let drift_ua = (iearly - ilate)*1e6
let clk_high = clk_max_v gt vclk
echo "idle current over 30-40 us, its change from 20-30 us, and the CLK level:"
print drift_ua
print idd_off_ua clk_high clk_max_v
.endc
.end
