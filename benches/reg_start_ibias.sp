xosc_reg start-up on an IBIAS step
.param rm=100
.param tstep=1m
.param tedge=1u
.param ikick=1.71m
.param tkick={tstep+150u}
.csparam tstep={tstep}
.csparam tkick={tkick}
.csparam tfinal={tstep+140u}
.csparam tswing={tstep+154u}
.csparam tstop={tstep+156u}
.csparam vrest={4*vdd/9}
.include cells/xosc_top.sp
.include benches/fixture.sp
.include benches/crystal.sp

* steady supply
Vsup vsup 0 {vdd}
Vref vref 0 {vdd}

* bias reference, off for 1 ms, on for the operating point
Ibias vref ibias dc 10u pwl(0 0 {tstep} 0 {tstep+tedge} 10u)

* screen off
Rscreen screen 0 100

xtop xi xo screen ibias clk vdd 0 xosc_top

* Lm current for about 450 mV on XI, released after the start-up window
* The source carries it from the operating point on, so the crystal holds it until the release.
* The swing starts above the regulator's set point at every corner, since ICORE falls only near it.
Istart xi xm1 pwl(0 {ikick} {tkick} {ikick} {tkick+1n} 0)

* time step after the release
* Two quadrature sines, each across its own 1 pF capacitor, start at the release. Their truncation
* error holds the step near 1 ns while CLK is checked and leaves the 200 ns step before it.
* A pulse would do it with breakpoints, but ngspice shortens the step after every breakpoint.
* At every corner the figures read the same as with steps near 0.5 ns, in about 30 % less CPU time
* (development runs).
Vpace1 pace1 0 sin(0 1 150meg {tkick})
Vpace2 pace2 0 sin(0 1 150meg {tkick} 0 90)
Cpace1 pace1 0 1p
Cpace2 pace2 0 1p

.option method=trap

.control
set num_threads=1

* name the fingers of the core's diode
* Extraction renumbers the core's devices and splits them into fingers, so they are looked up in
* the netlist of this run by their nets.
shell python3 $ROOT/xosc/probes.py probes.ctl xtop.xcore xosc_core icore_id=XMD:id --netlist cells.spice --netlist run.sp
source probes.ctl

* start-up current with IBIAS on
* ICORE is read at the core's diode, so the figure does not depend on the regulator's devices.
op
let icore_op = $icore_id
let xo_op = v(xo)
let icore_op_ua = icore_op*1e6
echo "operating point with IBIAS on:"
print icore_op_ua xo_op
set icore_ref = "$&icore_op"

* IBIAS step, then the swing
* The step stays coarse until the release, because nothing moves before the IBIAS edge and the start window reads only DC levels.
save v(xo) v(xi) v(clk) $icore_id_vectors i(vsup)
tran 10n $&tstop 0 200n
let icore = $icore_id

* idle levels with IBIAS at zero
let tidle = tstep - 10u
meas tran icore_off avg icore from=100u to=$&tidle
meas tran idd_off avg i(vsup) from=100u to=$&tidle
let icore_off_ua = icore_off*1e6
let idd_off_ua = -idd_off*1e6

* levels over the last 10 us before the release
meas tran ifinal avg icore from=$&tfinal to=$&tkick
meas tran xofinal avg v(xo) from=$&tfinal to=$&tkick
meas tran ximax max v(xi) from=$&tfinal to=$&tkick
meas tran ximin min v(xi) from=$&tfinal to=$&tkick
let xi_pp_mv = (ximax - ximin)*1e3

* ICORE and XI amplitude once XI swings
meas tran iswing avg icore from=$&tswing to=$&tstop
meas tran xsmax max v(xi) from=$&tswing to=$&tstop
meas tran xsmin min v(xi) from=$&tswing to=$&tstop
let xi_swing_mv = 500*(xsmax - xsmin)
let icore_drop_pct = 100*(1 - iswing/$icore_ref)

* last time out of band after the step
let window = time lt tkick
let ibad = vecmax((abs(icore - $icore_ref) gt 0.1*$icore_ref)*window*time)
let xobad = vecmax((abs(v(xo) - vrest) gt 0.05)*window*time)
let tlast = ibad
if xobad > tlast
  let tlast = xobad
end

* A regulator that is not in its start-up state fails the run.
* That is a swing before the release, or an ICORE that does not fall once XI swings.
if xi_pp_mv > 20
  echo "XI swings before the release"
  let tlast = tkick
end
if icore_drop_pct < 2
  echo "ICORE does not fall once XI swings"
  let tlast = tkick
end
let t_start_us = (tlast - tstep)*1e6
if t_start_us < 0
  let t_start_us = 0
end

* write XI and CLK for the edge check
* xosc.edges_post reads them from 1 us after the release (1151 us).
wrdata edges.txt v(xi) v(clk)

let ifinal_ua = ifinal*1e6
let iswing_ua = iswing*1e6
echo "levels with IBIAS at zero, then after the step, XI swing and ICORE once XI swings:"
print icore_off_ua idd_off_ua
print ifinal_ua xofinal xi_pp_mv
print xi_swing_mv iswing_ua icore_drop_pct
print t_start_us
.endc
.end
