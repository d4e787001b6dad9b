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

* name the fingers of the settled-current mirror
* Extraction renumbers the regulator's devices and splits them into fingers, so they are looked up
* in the netlist of this run by their nets.
shell python3 $ROOT/xosc/probes.py probes.ctl xreg xosc_reg mirror_id=XMo:id --netlist cells.spice --netlist run.sp
source probes.ctl
save i(vmeas) $mirror_id_vectors

* sweep the XI amplitude, 16 MHz ripple by demodulation over 16 cycles
let npoints = 51
let alist = vector(npoints)*10
let ilist = vector(npoints)*0
let rlist = vector(npoints)*0
let slist = vector(npoints)*0
let k = 0
while k < npoints
  let av = alist[k]*1e-3
  alter @vsig[sin] = [ 0.8 $&av 15.915meg ]
  tran 0.5n 12u 0 0.5n
  meas tran iavg avg i(vmeas) from=9u to=12u
  let mirror = $mirror_id
  meas tran imirror avg mirror from=9u to=12u
  let ysin = i(vmeas)*sin(2*pi*15.915e6*time)
  let ycos = i(vmeas)*cos(2*pi*15.915e6*time)
  meas tran isin avg ysin from=10.99u to=11.99534u
  meas tran icos avg ycos from=10.99u to=11.99534u
  let ilist[k] = iavg*1e6
  let slist[k] = imirror*1e6
  let rlist[k] = 20*log10((2*sqrt(isin^2 + icos^2) + 1e-15)/abs(iavg + 1e-12))
  let amv = alist[k]
  let iua = ilist[k]
  echo i_{$&amv}mv_ua = $&iua
  destroy all
  let k = k + 1
end

* start-up and settled currents, the amplitude where ICORE falls to I_settle
let istart = ilist[0]
let isettle = mean(slist)
let athr = 0
let k = 1
while k < npoints
  if ilist[k] <= isettle
    let athr = alist[k-1] + (alist[k] - alist[k-1])*(ilist[k-1] - isettle)/(ilist[k-1] - ilist[k])
    break
  end
  let k = k + 1
end
echo istart_ua = $&istart
echo isettle_ua = $&isettle
echo athr_mv = $&athr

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
