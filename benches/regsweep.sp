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
option method=trap
save i(vmeas)

* sweep the XI amplitude, 16 MHz ripple by demodulation over 16 cycles
let alist = vector(41)*10
let ilist = vector(41)*0
let rlist = vector(41)*0
let k = 0
while k < 41
  let av = alist[k]*1e-3
  alter @vsig[sin] = [ 0.8 $&av 15.915meg ]
  tran 0.5n 10u 0 0.5n
  meas tran iavg avg i(vmeas) from=7u to=10u
  let ysin = i(vmeas)*sin(2*pi*15.915e6*time)
  let ycos = i(vmeas)*cos(2*pi*15.915e6*time)
  meas tran isin avg ysin from=8.99u to=9.99534u
  meas tran icos avg ycos from=8.99u to=9.99534u
  let ilist[k] = iavg*1e6
  let rlist[k] = 20*log10((2*sqrt(isin^2 + icos^2) + 1e-15)/iavg)
  let amv = alist[k]
  let iua = ilist[k]
  echo i_{$&amv}mv_ua = $&iua
  destroy all
  let k = k + 1
end

* start-up, settled and threshold figures
let istart = ilist[0]
let isettle = ilist[40]
let band = 1.05*isettle
let athr = alist[40]
let k = 40
while k > 0
  if ilist[k-1] > band
    let athr = alist[k-1] + (alist[k] - alist[k-1])*(ilist[k-1] - band)/(ilist[k-1] - ilist[k])
    break
  end
  let k = k - 1
end
echo istart_ua = $&istart
echo isettle_ua = $&isettle
echo athr_mv = $&athr
let ripple = vecmax(rlist)
echo ripple_db = $&ripple
.endc
.end
