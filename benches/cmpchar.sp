xosc_cmp characterization at steady supply
.param amp=250m
.param ramp=0
.param rsource=150
.param cpin=25.5p
.param enable_low={vdd}
.csparam vhalf={vdd/2}
.csparam v90={0.9*vdd}

* supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vgnd vss 0 0

* crystal pin drive
* The source amplitude is raised by the pin's RC loss at fs, so XI itself carries amp.
vin src vss dc 0.8 sin(0.8 {amp*sqrt(1+(1e8*rsource*cpin)**2)} 15.915e6)
rsrc src xi {rsource}
cxi xi vss {cpin}

* enable, high unless enable_low is set to zero, then rising from 2 to 12 us
venable enable_src vss pwl(0 {enable_low} 2u {enable_low} 12u {vdd})
renable enable_src enable 10k

* comparator and its clock chain
xdut xi enable out vdd vss xosc_cmp
xinv2 out vss vss vdd vdd n1 sky130_fd_sc_hd__inv_2
xinv4 n1 vss vss vdd vdd clk sky130_fd_sc_hd__inv_4
xload clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_4
cclk clk vss 100f

* threshold probe
* Slow current ramps into the gate bias resistor move the gate at DC, which the coupling cap would block from XI.
iinj vss xdut.inp pwl(0 0 1u 0 2.5u {ramp*50n} 3u {ramp*50n} 6u {-ramp*50n} 6.5u {-ramp*50n} 9.5u {ramp*50n})

.option method=trap
.save v(xi) v(clk) v(vdd) i(vsup) v(xdut.inp) v(xdut.inn) v(enable)

.control
set num_threads=1

* measure duty and delays at one amplitude
let ncycles = 6
let tsettle = 250n
let n = 0
while n < 2
  if n = 1
    alterparam amp = 20m
    reset
  end
  tran 0.05n 700n 0 0.15n
  meas tran r0 when v(clk)=$&vhalf rise=1 td=$&tsettle
  let trise = r0
  let high = 0
  let k = 0
  while k < ncycles
    meas tran tf when v(clk)=$&vhalf fall=1 td=$&trise
    meas tran tn when v(clk)=$&vhalf rise=1 td=$&tf
    let high = high + tf - trise
    let trise = tn
    let k = k + 1
  end
  let duty = 100*high/(trise - r0)
  meas tran xr when v(xi)=0.8 rise=1 td=$&tsettle
  meas tran cr when v(clk)=$&vhalf rise=1 td=$&xr
  meas tran xf when v(xi)=0.8 fall=1 td=$&xr
  meas tran cf when v(clk)=$&vhalf fall=1 td=$&xf
  let delay_rise = (cr - xr)*1e9
  let delay_fall = (cf - xf)*1e9
  if n = 0
    meas tran iavg avg i(vsup) from=$&r0 to=$&trise
    meas tran xmax max v(xi) from=$&r0 to=$&trise
    meas tran xmin min v(xi) from=$&r0 to=$&trise
    meas tran gmax max v(xdut.inp) from=$&r0 to=$&trise
    meas tran gmin min v(xdut.inp) from=$&r0 to=$&trise
    let coupling = (gmax - gmin)/(xmax - xmin)
    let duty_pct = duty
    let tdr_ns = delay_rise
    let tdf_ns = delay_fall
    let idd_ua = -iavg*1e6
    let coupling_gain = coupling
    print duty_pct tdr_ns tdf_ns idd_ua coupling_gain
    set coupling = "$&coupling"
  else
    let duty20_pct = duty
    let tdr20_ns = delay_rise
    let tdf20_ns = delay_fall
    print duty20_pct tdr20_ns tdf20_ns
  end
  let n = n + 1
end

* measure thresholds with no sine
alterparam amp = 0
alterparam ramp = 1
reset
tran 1n 9.5u 0 2n
meas tran irest avg i(vsup) from=200n to=1u
meas tran irest_high avg i(vsup) from=2.6u to=3u
meas tran irest_low avg i(vsup) from=6.1u to=6.5u
meas tran tdown when v(clk)=$&vhalf fall=1 td=3u
meas tran tup when v(clk)=$&vhalf rise=1 td=6.5u
meas tran vdown find v(xdut.inp) at=$&tdown
meas tran vdownref find v(xdut.inn) at=$&tdown
meas tran vup find v(xdut.inp) at=$&tup
meas tran vupref find v(xdut.inn) at=$&tup
let gate_up = (vup - vupref)*1e3
let gate_down = (vdown - vdownref)*1e3
let hyst_gate_mv = gate_up - gate_down
let hyst_mv = hyst_gate_mv/$coupling
let offset_mv = 0.5*(gate_up + gate_down)/$coupling
let idd_rest_ua = -irest*1e6
let idd_rest_high_ua = -irest_high*1e6
let idd_rest_low_ua = -irest_low*1e6
print hyst_gate_mv hyst_mv offset_mv idd_rest_ua idd_rest_high_ua idd_rest_low_ua

* measure the disabled current, then start on a slow ENABLE edge at 20 mV
alterparam amp = 20m
alterparam ramp = 0
alterparam enable_low = 0
reset
tran 0.1n 20u 0 0.5n
meas tran ioff avg i(vsup) from=1u to=2u
meas tran clk_off_max_v max v(clk) from=0.5u to=2u
let idd_off_ua = -ioff*1e6
meas tran ten when v(enable)=$&v90 rise=1

* check every input cycle after ENABLE is up
* Each edge time is cleared first, because a failed meas keeps its old value.
let tstop = 20u
let tcheck = 19.8u
let tlast = ten
meas tran x0 when v(xi)=0.8 rise=1 td=$&ten
let nbad = 0
while x0 < tcheck
  let tnext = x0 + 10n
  let x1 = tstop
  meas tran x1 when v(xi)=0.8 rise=1 td=$&tnext
  if x1 <= x0
    let x1 = tstop
  end
  let r1 = tstop
  let f1 = tstop
  let r2 = 0
  let f2 = 0
  meas tran r1 when v(clk)=$&vhalf rise=1 td=$&x0
  meas tran r2 when v(clk)=$&vhalf rise=2 td=$&x0
  meas tran f1 when v(clk)=$&vhalf fall=1 td=$&x0
  meas tran f2 when v(clk)=$&vhalf fall=2 td=$&x0
  if (r1 > x1) | (r2 < x1) | (f1 > x1) | (f2 < x1)
    let tlast = x1
    let nbad = nbad + 1
  end
  let x0 = x1
end
let t_enable_start_us = (tlast - ten)*1e6
print idd_off_ua clk_off_max_v nbad t_enable_start_us
.endc
.end
