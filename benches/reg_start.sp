xosc_reg start-up on a supply ramp
.param rm=100
.param tramp=1u
.csparam tstop={tramp+150u}
.csparam tfinal={tramp+140u}
.include cells/xosc_top.sp
.include benches/fixture.sp
.include benches/crystal.sp

* supply ramp
Vsup vsup 0 pwl(0 0 {tramp} {vdd})
Vref vref 0 pwl(0 0 {tramp} {vdd})

* bias reference, rising with the supply
Ibias vref ibias pwl(0 0 {tramp} 10u)

* screen off
Rscreen screen 0 100

xtop xi xo screen ibias clk vdd 0 xosc_top

.option method=trap

.control
set num_threads=1
save v(vdd) v(xo) @m.xtop.xreg.xmo.msky130_fd_pr__nfet_01v8[id] @m.xtop.xreg.xmxo.msky130_fd_pr__nfet_01v8[id]
tran 1n $&tstop 0 5n

* I_ICORE from the two output devices
let icore = @m.xtop.xreg.xmo.msky130_fd_pr__nfet_01v8[id] + @m.xtop.xreg.xmxo.msky130_fd_pr__nfet_01v8[id]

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
