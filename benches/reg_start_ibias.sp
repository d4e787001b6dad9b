xosc_reg start-up on an IBIAS step
.param tstep=1m
.param tedge=1u
.csparam tstep={tstep}
.csparam tstop={tstep+150u}
.csparam tfinal={tstep+140u}
.include cells/xosc_core.sp
.include cells/xosc_reg.sp

* steady supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 1

* bias reference, off for 1 ms
ibias vdd ibias pwl(0 0 {tstep} 0 {tstep+tedge} 10u)
rbias ibias 0 10meg
cbias ibias 0 1p

* crystal, load and pad capacitance
lm xi xm1 10m
cm xm1 xm2 10f
rm xm2 xo 100
c0 xi xo 5p
cload_xi xi 0 24p
cload_xo xo 0 24p
cpad_xi xi 0 1.5p
cpad_xo xo 0 1.5p
cpad_pins xi xo 0.2p

* screen off
vscreen screen 0 0
vscreen_b screen_b vdd 0

x1 xi xo icore screen screen_b vdd 0 xosc_core
xreg xi ibias icore vdd 0 xosc_reg

.option method=trap

.control
set num_threads=1
save v(xo) @m.xreg.xmo.msky130_fd_pr__nfet_01v8[id] @m.xreg.xmxo.msky130_fd_pr__nfet_01v8[id] i(vsup)

* Keep the step coarse: nothing moves before the IBIAS edge, and no run here reads the envelope.
tran 10n $&tstop 0 20n

* I_ICORE from the two output devices
let icore = @m.xreg.xmo.msky130_fd_pr__nfet_01v8[id] + @m.xreg.xmxo.msky130_fd_pr__nfet_01v8[id]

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
