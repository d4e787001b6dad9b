xosc_cmp characterization at steady supply
.param amp=250m
.param ramp=0
.param rsource=150
.param cpin=25.5p
.csparam vhalf={vdd/2}

* supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vgnd vss 0 0

* crystal pin drive
* The source amplitude is raised by the pin's RC loss at fs, so XI itself carries amp.
vin src vss dc 0.8 sin(0.8 {amp*sqrt(1+(1e8*rsource*cpin)**2)} 15.915e6)
rsrc src xi {rsource}
cxi xi vss {cpin}

* comparator and its clock chain
xdut xi vdd out vdd vss xosc_cmp
xinv2 out vss vss vdd vdd n1 sky130_fd_sc_hd__inv_2
xinv4 n1 vss vss vdd vdd clk sky130_fd_sc_hd__inv_4
xload clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_4
cclk clk vss 100f

* threshold probe
* Slow current ramps into the gate bias resistor move the gate at DC, which the coupling cap would block from XI.
iinj vss xdut.inp pwl(0 0 1u 0 2.5u {ramp*50n} 3u {ramp*50n} 6u {-ramp*50n} 6.5u {-ramp*50n} 9.5u {ramp*50n})

.option method=trap
.save v(xi) v(clk) v(vdd) i(vsup) v(xdut.inp) v(xdut.inn)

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
.endc
.end
