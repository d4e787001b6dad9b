xosc_reg set-point sweep

.include cells/xosc_reg.sp

* supply and bias
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
ibias vdd ibias 10u
rbias ibias 0 10meg
cbias ibias 0 1p

* swing at XI through a source impedance
vsig xs 0 dc 0.8 sin(0.8 0 15.915meg)
rsig xs xi 300

* core input stand-in
xload dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2
vmeas dn icore 0

xreg xi ibias icore enable vdd 0 xosc_reg

.control
set num_threads=1
option method=trap reltol=1e-4
save i(vmeas)

* sweep the XI amplitude, 16 MHz ripple by demodulation over 16 cycles
* The first point is the start current with no swing, the rest span the cut.
let npoints = 32
let alist = vector(npoints)*10 + 170
let alist[0] = 0
let ilist = vector(npoints)*0
let rlist = vector(npoints)*0
let k = 0
while k < npoints
  let av = alist[k]*1e-3
  alter @vsig[sin] = [ 0.8 $&av 15.915meg ]
  tran 0.5n 8u 0 0.5n
  meas tran iavg avg i(vmeas) from=6u to=8u
  let ysin = i(vmeas)*sin(2*pi*15.915e6*time)
  let ycos = i(vmeas)*cos(2*pi*15.915e6*time)
  meas tran isin avg ysin from=6.99u to=7.99534u
  meas tran icos avg ycos from=6.99u to=7.99534u
  let ilist[k] = iavg*1e6
  let rlist[k] = 20*log10((2*sqrt(isin^2 + icos^2) + 1e-15)/abs(iavg + 1e-12))
  let amv = alist[k]
  let iua = ilist[k]
  echo i_{$&amv}mv_ua = $&iua
  let rdb = rlist[k]
  echo r_{$&amv}mv_db = $&rdb
  destroy all
  let k = k + 1
end

* start current, and the amplitudes where the cut has taken 10 % and 50 % of it
let istart = ilist[0]
let a90 = 0
let a50 = 0
let k = 2
while k < npoints
  if a90 = 0
    if ilist[k] <= 0.9*istart
      let a90 = alist[k-1] + (alist[k] - alist[k-1])*(ilist[k-1] - 0.9*istart)/(ilist[k-1] - ilist[k])
    end
  end
  if a50 = 0
    if ilist[k] <= 0.5*istart
      let a50 = alist[k-1] + (alist[k] - alist[k-1])*(ilist[k-1] - 0.5*istart)/(ilist[k-1] - ilist[k])
    end
  end
  let k = k + 1
end
echo istart_ua = $&istart
echo a90_mv = $&a90
echo a50_mv = $&a50

* ripple where the core still runs, since it is relative to a falling mean
let ripple = -200
let k = 0
while k < npoints
  if ilist[k] > 0.2*istart
    if rlist[k] > ripple
      let ripple = rlist[k]
    end
  end
  let k = k + 1
end
echo ripple_db = $&ripple
.endc
.end
