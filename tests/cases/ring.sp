Crystal ringing into a linear resistor
* motional arm of the bench crystal closed by Rload, so the decay is (Rm + Rload) / (2 Lm)
.param lm=10m cm=10f rm=100 rload=900

Lm a b {lm}
Cm b c {cm}
Rm c d {rm}
Rload d a {rload}
Vground a 0 0

* start Lm at 1 mA from an operating point: the source circulates through Lm, then steps off
Istart a b pwl(0 1m 1n 0)

.control
set num_threads=1
option method=trap
tran TMAX 40u 0 TMAX
wrdata ring.txt v(d)
quit
.endc
.end
