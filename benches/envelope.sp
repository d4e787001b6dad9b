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

* The run lasts 120 us, over four of the slowest tail time constant (27 us, hot corners). The
* records of the CI run of commit d8af920, cut at 120 us, read within 1.0 % of the fitted final
* value where the full 150 us read within 0.33 %, with settled values within 0.2 mV and overshoot
* within 0.03 points, over this bench and the regulation bench's crystals at every corner.
.control
set num_threads=1
save v(xi)
tran 2.5n 120u 0 2.5n
wrdata envelope.txt v(xi)
quit
.endc
.end
