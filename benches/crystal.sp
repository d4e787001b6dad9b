* xosc bench crystal

* motional arm, Butterworth-Van Dyke
Lm xi xm1 10m
Cm xm1 xm2 10f
Rm xm2 xo {rm}
