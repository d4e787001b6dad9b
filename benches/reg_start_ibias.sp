xosc_reg start-up on an IBIAS step
.param rm=100
.param tstep=1m
.param tedge=1u
.csparam tstep={tstep}
.csparam tstop={tstep+150u}
.csparam tfinal={tstep+140u}
.include cells/xosc_top.sp
.include benches/fixture.sp
.include benches/crystal.sp

* steady supply
Vsup vsup 0 {vdd}
Vref vref 0 {vdd}

* bias reference, off for 1 ms
Ibias vref ibias pwl(0 0 {tstep} 0 {tstep+tedge} 10u)

* screen off
Rscreen screen 0 100

xtop xi xo screen ibias clk vdd 0 xosc_top

.option method=trap

.control
set num_threads=1
save v(xo) @m.xtop.xreg.xmo.msky130_fd_pr__nfet_01v8[id] @m.xtop.xreg.xmxo.msky130_fd_pr__nfet_01v8[id] i(vsup)

* Keep the step coarse: nothing moves before the IBIAS edge, and no run here reads the envelope.
tran 10n $&tstop 0 20n

* I_ICORE from the two output devices
let icore = @m.xtop.xreg.xmo.msky130_fd_pr__nfet_01v8[id] + @m.xtop.xreg.xmxo.msky130_fd_pr__nfet_01v8[id]

* idle levels with IBIAS at zero
let tidle = tstep - 10u
meas tran icore_off avg icore from=100u to=$&tidle
meas tran idd_off avg i(vsup) from=100u to=$&tidle
let icore_off_ua = icore_off*1e6
let idd_off_ua = -idd_off*1e6

* final levels over the last 10 us
meas tran ifinal avg icore from=$&tfinal to=$&tstop
meas tran xofinal avg v(xo) from=$&tfinal to=$&tstop

* last time out of band after the step
let ibad = vecmax((abs(icore - ifinal) gt 0.1*ifinal)*time)
let xobad = vecmax((abs(v(xo) - xofinal) gt 0.05)*time)
let tlast = ibad
if xobad > tlast
  let tlast = xobad
end
let t_start_us = (tlast - tstep)*1e6
if t_start_us < 0
  let t_start_us = 0
end
let ifinal_ua = ifinal*1e6
echo "levels with IBIAS at zero, then after the step:"
print icore_off_ua idd_off_ua
print ifinal_ua xofinal
print t_start_us
.endc
.end
