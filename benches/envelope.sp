xosc envelope from below the set point to settled
.param rm=100
.include cells/xosc_top.sp
.include benches/fixture.sp
.include benches/crystal.sp

xtop xi xo screen ibias clk vdd 0 xosc_top
Vsup vsup 0 {vdd}
Vref vref 0 {vdd}
Ibias vref ibias 10u
Rscreen screen 0 100

* start Lm at 0.76 mA, about 200 mV peak on XI, from the operating point
Istart xi xm1 pwl(0 0.76m 1n 0)

* Only the envelope is read, so the step is the largest at which the crystal's known-answer decay
* test still holds within 2 %. Trapezoidal steps keep the envelope and only lower the frequency.
* The truncation tolerance is looser than ngspice's 7, which drops the shorter steps and rejected
* points at CLK's edges. Over the corners the settled value moved by at most 0.18 mV and the
* overshoot by at most 0.03 points (CI runs of commits 4b87279 and cf53e90), for 8 % and 21 % less
* CPU time at tt and ss_125C_1v62.
.option trtol=20
.control
set num_threads=1
save v(xi)
tran 2.5n 150u 0 2.5n
wrdata envelope.txt v(xi)
quit
.endc
.end
