xosc_reg start-up on a supply ramp
.param rm=100
.param tramp=1u
.param ikick=1.71m
.param tkick={tramp+150u}
.csparam tkick={tkick}
.csparam tfinal={tramp+140u}
.csparam tswing={tramp+155u}
.csparam tstop={tramp+160u}
.csparam vrest={4*vdd/9}
.csparam v90={0.9*vdd}
.include cells/xosc_top.sp
.include cells/xosc_core.sp
.include cells/xosc_reg.sp
.include cells/xosc_cmp.sp
.include benches/fixture.sp
.include benches/crystal.sp

* supply ramp, at its final value for the operating point
Vsup vsup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vref vref 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* bias reference, rising with the supply
Ibias vref ibias dc 10u pwl(0 0 {tramp} 10u)

* screen off
Rscreen screen 0 100

* Lm current for about 450 mV on XI, released after the start-up window
* The source carries it from the operating point on, so the crystal holds it until the release.
* The swing starts above the regulator's set point at every corner, since ICORE falls only near it.
Istart xi xm1 pwl(0 {ikick} {tkick} {ikick} {tkick+1n} 0)

xtop xi xo screen ibias clk vdd 0 xosc_top

* time step after the release
* Two quadrature sines, each across its own 1 pF capacitor, start at the release. Their truncation
* error holds the step near 5 ns while XI swings and leaves the 50 ns step of the start window before it.
Vpace1 pace1 0 sin(0 1 30meg {tkick})
Vpace2 pace2 0 sin(0 1 30meg {tkick} 0 90)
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

* start-up current at the final supply
* ICORE is read at the core's diode, so the figure does not depend on the regulator's devices.
op
let icore_op = $icore_id
let xo_op = v(xo)
let icore_op_ua = icore_op*1e6
echo "operating point at the final supply:"
print icore_op_ua xo_op
set icore_ref = "$&icore_op"

* supply ramp, then the swing
* The step is coarse until the release, because the start window reads only DC levels.
save v(vdd) v(xo) v(xi) $icore_id_vectors
tran 1n $&tstop 0 50n
let icore = $icore_id
let vstart = v(vdd)[0]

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

* last time below 90 % VDD, and last time out of band
let window = time lt tkick
let t90 = vecmax((v(vdd) lt v90)*time)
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
let t_start_us = (tlast - t90)*1e6
if t_start_us < 0
  let t_start_us = 0
end
let ifinal_ua = ifinal*1e6
let iswing_ua = iswing*1e6
echo "supply at the start of the ramp, final levels, XI swing and ICORE once XI swings:"
print vstart
print ifinal_ua xofinal xi_pp_mv
print xi_swing_mv iswing_ua icore_drop_pct
print t_start_us
.endc
.end
