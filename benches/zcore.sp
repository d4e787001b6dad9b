xosc core impedance at start-up bias
.include cells/xosc_top.sp
.include cells/xosc_core.sp
.include cells/xosc_reg.sp
.include cells/xosc_cmp.sp
.include benches/fixture.sp

xtop xi xo screen ibias clk vdd 0 xosc_top
Vsup vsup 0 {vdd}
Vref vref 0 {vdd}
Ibias vref ibias 10u
Vscreen screen_drive 0 dc 0
Rscreen screen_drive screen 100

* test port in place of the motional arm
Itest xo xi dc 0 ac 1

.control
set num_threads=1

* name the gain fingers
* Extraction renumbers the core's devices and splits them into fingers, so they are looked up in
* the netlist of this run by their nets. Only labelled nets keep their names under a layout fault.
shell python3 $ROOT/xosc/probes.py probes.ctl xtop.xcore xosc_core gain_gm=XMG1+XMG2+XMG3:gm unit_gm=XMG1:gm unit_gds=XMG1:gds --netlist cells.spice --netlist run.sp
source probes.ctl
save xi xo $gain_gm_vectors $unit_gm_vectors $unit_gds_vectors

* operating point, SCREEN low
op
let gm_ms = 1e3*$gain_gm
let gm_gds = $unit_gm/$unit_gds
let xo_dc_v = v(xo)
print gm_ms gm_gds xo_dc_v

* impedance, SCREEN low
ac lin 101 15.85meg 15.98meg
wrdata zcore_normal.txt v(xi)-v(xo)

* impedance, SCREEN high
let vdd_level = @vsup[dc]
alter vscreen dc = $&vdd_level
ac lin 101 15.85meg 15.98meg
wrdata zcore_screen.txt v(xi)-v(xo)
.endc
.end
