xosc_core DC loop over the range of ICORE
.include cells/xosc_core.sp

* Tighten reltol because the gate node balances nanoamperes against 0.3 mA of 16 MHz current in
* Cc, and the default of 1e-3 shifts XO's mean by up to 30 mV. It sits here and not in the
* control block, since reset drops an option set there.
.option reltol=1e-5
.param rm_per_ua=4

* supply and pin loads of the fixture
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
C0 xi xo 5p
Cload_xi xi 0 24p
Cload_xo xo 0 24p
Cpad_xi xi 0 1.5p
Cpad_xo xo 0 1.5p
Cpad_pins xi xo 0.2p

* ICORE steps in uA, from the highest start-up current over the corners down
Vlevel level 0 pwl(0 49 30u 49 31u 35 50u 35 51u 25 70u 25 71u 20 90u 20 91u 16 110u 16
+ 111u 12 130u 12 131u 10 150u 10 151u 8 170u 8 171u 6 190u 6)
Gicore icore 0 level 0 1u
Ricore icore 0 10meg

* low-Q crystal at the same fs
* Its envelope settles within a few microseconds, and Rm follows ICORE, so that each family
* holds one XI amplitude down the steps as a crystal on the core's class-C limit would.
Lm xi xm1 100u
Cm xm1 xm2 1p
Brm xm2 xo i = v(xm2, xo)/({rm_per_ua}*v(level))

* start the crystal from 1 mA in Lm
Ikick xi xm1 pwl(0 1m 1n 0)

xcore xi xo icore 0 vdd vdd 0 xosc_core

.control
set num_threads=1
save v(xi) v(xo) v(xcore.gate) v(xcore.vref) v(xcore.xn1) @m.xcore.xmg1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmg1.msky130_fd_pr__nfet_01v8[vdsat]
set error_worst = 0
set headroom_300 = 10
set headroom_450 = 10
set xi_low = 10000
set xi_high = 0

* run the two amplitude families
* The 450 mV family counts for headroom only from 20 uA down. Above that it stands for crystals
* weaker than about 55 ohm at 450 mV, which the regulator cuts near 300 mV before they get there.
set family = 300
foreach rm_per_ua 4 2.75
  alterparam rm_per_ua = $rm_per_ua
  reset
  tran 0.5n 190u 0 0.5n
  let headroom = v(xo) - v(xcore.xn1) - @m.xcore.xmg1.msky130_fd_pr__nfet_01v8[vdsat]
  let drain = @m.xcore.xmg1.msky130_fd_pr__nfet_01v8[id]

  * read the last 4 us of each step
  let step = 0
  foreach icore 49 35 25 20 16 12 10 8 6
    let stop = 30u + 20u*step
    let start = stop - 4u
    let before = start - 6u
    meas tran xo_mean avg v(xo) from=$&start to=$&stop
    meas tran xo_before avg v(xo) from=$&before to=$&start
    meas tran rest avg v(xcore.vref) from=$&start to=$&stop
    meas tran xi_top max v(xi) from=$&start to=$&stop
    meas tran xi_bottom min v(xi) from=$&start to=$&stop
    meas tran gate_top max v(xcore.gate) from=$&start to=$&stop
    meas tran gate_bottom min v(xcore.gate) from=$&start to=$&stop
    meas tran gate_mean avg v(xcore.gate) from=$&start to=$&stop
    let inside = (time ge start) * (time le stop)
    let peak = (drain*inside) ge 0.9*vecmax(drain*inside)
    let margin = vecmin(headroom + 10*(1 - peak))
    let error = 1000*(xo_mean - rest)
    let drift = 1000*(xo_mean - xo_before)
    let xi_mv = 500*(xi_top - xi_bottom)
    let gate_mv = 500*(gate_top - gate_bottom)
    echo point family $family ICORE $icore uA: XI $&xi_mv mV, gate $&gate_mv mV at $&gate_mean V, XO $&error mV from rest, drift $&drift mV, headroom $&margin V

    * keep the worst figures
    let worst = $error_worst
    if abs(error) > abs(worst)
      set error_worst = "$&error"
    end
    let worst = $headroom_300
    if $family = 300 and margin < worst
      set headroom_300 = "$&margin"
    end
    let worst = $headroom_450
    if $family = 450 and $icore <= 20 and margin < worst
      set headroom_450 = "$&margin"
    end
    let worst = $xi_low
    if xi_mv < worst
      set xi_low = "$&xi_mv"
    end
    let worst = $xi_high
    if xi_mv > worst
      set xi_high = "$&xi_mv"
    end
    let step = step + 1
  end
  set family = 450
end

echo xo_error_mv = $error_worst
echo headroom_300_v = $headroom_300
echo headroom_450_v = $headroom_450
echo xi_low_mv = $xi_low
echo xi_high_mv = $xi_high
.endc
.end
