xosc_cmp offset and hysteresis
.param amp=250m
.param ramp=0
.param rsource=150
.param cpin=25.5p
.csparam vhigh={0.9*vdd}
.csparam vlow={0.1*vdd}

* supply and enable
vsup vdd 0 {vdd}
vgnd vss 0 0
venable enable vss {vdd}

* crystal pin drive
* The source amplitude is raised by the pin's RC loss at fs, so XI itself carries amp.
vin src vss dc 0.8 sin(0.8 {amp*sqrt(1+(1e8*rsource*cpin)**2)} 15.915e6)
rsrc src xi {rsource}
cxi xi vss {cpin}

* comparator and its clock inverter
xdut xi enable out vdd vss xosc_cmp
xinv2 out vss vss vdd vdd n1 sky130_fd_sc_hd__inv_2

* threshold probe
* The gate bias string carries the injected current, so the gate moves slowly at DC while XI rests.
* The run starts with the gate pulled up and OUT high, then sweeps down and back up.
* The gate moves at about 1 mV/us. A three times faster sweep reads 0.2 mV more hysteresis at the gate, a three times slower one 0.05 mV less.
iinj vss xdut.inp pwl(0 {ramp*50n} 0.5u {ramp*50n} 30.5u {-ramp*50n} 31u {-ramp*50n} 61u {ramp*50n})

.option method=trap
.save v(xi) v(out) v(xdut.inp) v(xdut.inn)

.control
set num_threads=1

* measure the coupling gain from XI to the gate at 250 mV
tran 0.05n 450n 0 0.15n
meas tran xmax max v(xi) from=250n to=450n
meas tran xmin min v(xi) from=250n to=450n
meas tran gmax max v(xdut.inp) from=250n to=450n
meas tran gmin min v(xdut.inp) from=250n to=450n
let coupling_gain = (gmax - gmin)/(xmax - xmin)
print coupling_gain
set coupling = "$&coupling_gain"

* sweep the gate with XI at rest
* Each threshold is read where OUT leaves its rail, before the output edge couples back into the gates.
alterparam amp = 0
alterparam ramp = 1
reset
tran 1n 61u 0 5n
meas tran tdown when v(out)=$&vhigh fall=1 td=0.5u
meas tran tup when v(out)=$&vlow rise=1 td=31u
meas tran vdown find v(xdut.inp) at=$&tdown
meas tran vdownref find v(xdut.inn) at=$&tdown
meas tran vup find v(xdut.inp) at=$&tup
meas tran vupref find v(xdut.inn) at=$&tup

* refer the thresholds to XI
let gate_up = (vup - vupref)*1e3
let gate_down = (vdown - vdownref)*1e3
let hyst_gate_mv = gate_up - gate_down
let offset_gate_mv = 0.5*(gate_up + gate_down)
let hyst_mv = hyst_gate_mv/$coupling
let offset_mv = offset_gate_mv/$coupling
print hyst_gate_mv offset_gate_mv hyst_mv offset_mv
.endc
.end
