xosc_reg start-up on a supply ramp
.param tramp=1u
.csparam tstop={tramp+150u}
.csparam tfinal={tramp+140u}
.include cells/xosc_core.sp
.include cells/xosc_reg.sp

* supply ramp
vsup vsupply 0 pwl(0 0 {tramp} {vdd})
rsup vsupply vdd 1

* bias reference, rising with the supply
ibias vdd ibias pwl(0 0 {tramp} 10u)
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
save v(vdd) v(xo) @m.xreg.xmo.msky130_fd_pr__nfet_01v8[id] @m.xreg.xmxo.msky130_fd_pr__nfet_01v8[id]
tran 1n $&tstop 0 5n

* I_ICORE from the two output devices
let icore = @m.xreg.xmo.msky130_fd_pr__nfet_01v8[id] + @m.xreg.xmxo.msky130_fd_pr__nfet_01v8[id]

* final levels over the last 10 us
meas tran ifinal avg icore from=$&tfinal to=$&tstop
meas tran xofinal avg v(xo) from=$&tfinal to=$&tstop
let vfinal = v(vdd)[length(v(vdd))-1]

* last time below 90 % VDD, and last time out of band
let t90 = vecmax((v(vdd) lt 0.9*vfinal)*time)
let ibad = vecmax((abs(icore - ifinal) gt 0.1*ifinal)*time)
let xobad = vecmax((abs(v(xo) - xofinal) gt 0.05)*time)
let tlast = ibad
if xobad > tlast
  let tlast = xobad
end
let t_start_us = (tlast - t90)*1e6
if t_start_us < 0
  let t_start_us = 0
end
let ifinal_ua = ifinal*1e6
echo "start-up current and XO rest level:"
print ifinal_ua xofinal
print t_start_us
.endc
.end
