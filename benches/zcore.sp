xosc core impedance at start-up bias
.include cells/xosc_top.sp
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
save xi xo @m.xtop.xcore.xmd.msky130_fd_pr__pfet_01v8[id]
+ @m.xtop.xcore.xmg1.msky130_fd_pr__nfet_01v8[gm] @m.xtop.xcore.xmg2.msky130_fd_pr__nfet_01v8[gm]
+ @m.xtop.xcore.xmg3.msky130_fd_pr__nfet_01v8[gm] @m.xtop.xcore.xmg1.msky130_fd_pr__nfet_01v8[gds]

* operating point, SCREEN low
op
let gm_ms = 1e3*(@m.xtop.xcore.xmg1.msky130_fd_pr__nfet_01v8[gm] + @m.xtop.xcore.xmg2.msky130_fd_pr__nfet_01v8[gm] + @m.xtop.xcore.xmg3.msky130_fd_pr__nfet_01v8[gm])
let gm_gds = @m.xtop.xcore.xmg1.msky130_fd_pr__nfet_01v8[gm]/@m.xtop.xcore.xmg1.msky130_fd_pr__nfet_01v8[gds]
let xo_dc_v = v(xo)
let icore_ua = 1e6*abs(@m.xtop.xcore.xmd.msky130_fd_pr__pfet_01v8[id])
print gm_ms gm_gds xo_dc_v icore_ua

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
