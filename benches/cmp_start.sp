xosc_cmp start-up on a supply ramp
.include cells/xosc_reg.sp
.include cells/xosc_cmp.sp
.param tramp=1u
.param amp=20m
.param rsource=150
.param cpin=25.5p
.csparam vhalf={vdd/2}
.csparam v90={0.9*vdd}
.csparam tstop={tramp+10u}
.csparam tcheck={tramp+9.8u}
* the input starts 1 us before VDD reaches 90 %, or with the ramp when that is sooner
.param tsine={max(0, 0.9*tramp-1u)}
* Where the input runs from the start, CLK is checked from the start and 1 ns is the step
* throughout; otherwise the step may grow to 20 ns until the input starts.
.param paced={tsine > 0 ? 1 : 0}
.csparam tmax={tsine > 0 ? 20n : 1n}

* supply ramp
vsup vsupply 0 pwl(0 0 {tramp} {vdd})
rsup vsupply vdd 1
vgnd vss 0 0

* bias reference, rising with the supply
vref vref 0 pwl(0 0 {tramp} {vdd})
ibias vref ibias pwl(0 0 {tramp} 10u)
rbias ibias vss 10meg
cbias ibias vss 1p

* crystal pin drive
vin src vss dc 0.8 sin(0.8 {amp*sqrt(1+(1e8*rsource*cpin)**2)} 15.915e6 {tsine})
rsrc src xi {rsource}
cxi xi vss {cpin}

* regulator for ENABLE, core input stand-in on ICORE
xreg xi ibias icore enable vdd vss xosc_reg
xdiode icore icore vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2

* comparator and its clock chain
xdut xi enable out vdd vss xosc_cmp
xinv2 out vss vss vdd vdd n1 sky130_fd_sc_hd__inv_2
xinv4 n1 vss vss vdd vdd clk sky130_fd_sc_hd__inv_4
xload clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_4
cclk clk vss 100f

* time step once the input runs
* Two quadrature sines, each across its own 1 pF capacitor, start with the input. Their truncation
* error holds the step near 1 ns while CLK is checked and leaves the 20 ns step of the ramp before it.
* About a quarter of the paced steps are rejected, so where the input runs from the start (the 1 us
* ramp) the sines are off and the largest step is 1 ns: the same figures at every corner of both
* configurations, with 28 % fewer Newton iterations at tt (development runs).
* Only ss_n40C_1v62 on the 100 us ramp moved with the step: there the comparator still misses cycles
* while VDD rises, and the last miss came 8.55, 5.60 and 8.80 us after VDD at 90 % with steps near
* 1, 0.5 and 0.25 ns (8.74, 5.66 and 8.62 us with the regulator's schematic). Every other run of
* both configurations read the same at 1 and 0.5 ns, in about 40 % less CPU time (development runs).
Vpace1 pace1 0 sin(0 {paced} 150meg {tsine})
Vpace2 pace2 0 sin(0 {paced} 150meg {tsine} 0 90)
Cpace1 pace1 0 1p
Cpace2 pace2 0 1p

.option method=trap
.save v(xi) v(clk) v(vdd) v(enable)

.control
set num_threads=1
tran 0.1n $&tstop 0 $&tmax
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran tenable when v(enable)=$&vhalf rise=1
let t_enable_us = (tenable - t90)*1e6

* check every input cycle after VDD is up
* A cycle is good when CLK rises once and falls once between two rising XI crossings; the last bad cycle sets the start time.
* Each edge time is cleared first, because a failed meas keeps its old value.
let tlast = t90
meas tran x0 when v(xi)=0.8 rise=1 td=$&t90
let ncycles = 0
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
  let ncycles = ncycles + 1
  let x0 = x1
end
let t_start_us = (tlast - t90)*1e6
echo "checked cycles after VDD at 90 %:"
print ncycles nbad
print t_enable_us
print t_start_us
.endc
.end
