# xosc_reg layout

# Load the drawing helpers
source [file join [file dirname [info script]] rows.tcl]

# Clear old outputs
file mkdir build/layout
foreach old [glob -nocomplain build/layout/xosc_reg.*] {
    file delete $old
}

# Open a fresh top cell
cd build/layout
drc off
undo disable
snap internal
cellname rename (UNNAMED) xosc_reg
puts "xosc_reg: drawing"

# Give every net one metal3 trunk in the bus
# VZ stays left of ENABLE, because XCv2's metal4 strap to it would cross the macro's ENABLE riser.
set trunkNets {XI G1 VSS G2 C2 C CF VDD M T ICORE IBIAS N Q S2 D VZ ENABLE VB VD VX PG NG RS}
set index 0
foreach net $trunkNets {
    set trunkX($net) [expr {0.5 + $index}]
    set trunkSpan($net) {}
    incr index
}

# Join a run of bars in series at alternate ends
proc resistor_chain {name width l bars cx cy} {
    lassign [resistor_bars $name $width $l $bars $cx $cy] left right ends
    for {set i 0} {$i < $bars - 1} {incr i} {
        join_bars [expr {$i % 2 == 0 ? $right : $left}] $ends $i
    }
    return [list $left $right $ends]
}

# Bring a right column capacitor down to metal2 tracks
proc right_cap {name w l x0 ytop top bottom} {
    lassign [mim $name $w $l [expr {$x0 + 3.0}] $ytop] cx cy
    set padX [expr {$cx - $w / 2.0 - 2.93}]
    set viaX [expr {$padX - 1.0}]
    hwire metal4 [expr {$cy + 3}] $padX [expr {$cx - $w / 2.0}] 0.6
    via3 $padX [expr {$cy + 3}]
    hwire metal3 [expr {$cy + 3}] $viaX $padX
    via2 $viaX [expr {$cy + 3}]
    to_trunk $top [expr {$cy + 3}] $viaX
    hwire metal3 [expr {$cy - 3}] $viaX [expr {$cx - $w / 2.0}]
    via2 $viaX [expr {$cy - 3}]
    to_trunk $bottom [expr {$cy - 3}] $viaX
    return [expr {$cy - $l / 2.0 - 2.0}]
}

# Start the rows right of the bus, each closed by shorted dummies (XD) that LVS drops
set x0 22.0
set y 0.0

# Interdigitate the PTAT loads with their PG copies
puts "xosc_reg: PMOS rows"
set legend {
    A {XMp1 4 2 PG NG VDD}
    B {XMp2 4 2 PG PG VDD}
    C {XMp3 4 2 PG N VDD}
    E {XMp4 4 2 PG G2 VDD}
    V {XMvl 4 2 PG VD VDD}
    X {XD 4 2 VDD VDD VDD}
}
set y [device_row p $x0 $y XABABCABABECVBABACBABAX $legend]

# Interleave the IBIAS copy with its diode, and the VGS/R mirror round its own centre
set legend {
    F {XMpq 2 1 Q Q VDD}
    G {XMpn 2 1 Q N VDD}
    P {XMvd 8 4 VB VB VDD}
    R {XMvp 8 4 VB VX VDD}
    T {XMvt 8 4 VB T VDD}
    X {XD 2 1 VDD VDD VDD}
    Y {XD 8 4 VDD VDD VDD}
}
set y [device_row p $x0 [expr {$y - 1.5}] XFGFGFGFGFGFGFGFXYPRTTRPY $legend]

# Set the 5:1 and 2:1 copies of the averaging diode by unit count, then the replica, then the enable stage
set legend {
    B {XMab 4 2 CF N VDD}
    J {XMa 4 2 C C VDD}
    K {XMak 4 2 CF M VDD}
    L {XMa2 4 2 C2 C2 VDD}
    N {XMa3 4 2 C2 S2 VDD}
    e {XMenp 0.42 1 D ENABLE VDD}
    u {XMpu 0.42 20 VSS D VDD}
    X {XD 4 2 VDD VDD VDD}
}
set y [device_row p $x0 [expr {$y - 1.5}] XBKKBKJKKKKJKBKKBXLNNLXeu $legend]

# Spread the IBIAS copies round the diode units
puts "xosc_reg: NMOS rows"
set legend {
    L {XMb 2 4 IBIAS IBIAS VSS}
    d {XMd 2 4 IBIAS D VSS}
    q {XMq 2 4 IBIAS Q VSS}
    X {XD 2 4 VSS VSS VSS}
}
set y [device_row n $x0 [expr {$y - 2.5}] XLLdLqLX $legend]

# Centre the start-current diode in its copy, then add the kick device
set legend {
    T {XMx 2 4 N N VSS}
    U {XMxo 2 4 N ICORE VSS}
    k {XMk 0.42 8 IBIAS PG VSS}
    X {XD 2 4 VSS VSS VSS}
}
set y [device_row n $x0 [expr {$y - 1.5}] XUUUUUTUUUUUUUUUUTUUUUUXk $legend]

# Mirror each diode into its copies within one row of equal units
set legend {
    a {XMn3 4 4 S2 S2 VSS}
    b {XMn4 4 4 S2 G2 VSS}
    r {XMnr 4 4 S2 N VSS}
    s {XMts 4 4 S2 T VSS}
    t {XMtd 4 4 T T VSS}
    n {XMtn 4 4 T M VSS}
    m {XMmd 2 2 M M VSS}
    c {XMcut 2 2 M N VSS}
    h {XMhold 1 0.5 D NG VSS}
    g {XMvhold 1 0.5 D VD VSS}
    o {XMenn 0.42 1 D ENABLE VSS}
    X {XD 2 2 VSS VSS VSS}
    Y {XD 4 4 VSS VSS VSS}
}
set y [device_row n $x0 [expr {$y - 1.5}] YrabrsrbarYYntnnYXcmccXhgo $legend]

# Set K = 8 by unit count, XMn1 as a 2 x 2 block at the centre of the XMn2 units.
# The VGS/R device sits beside the pair whose VGS difference it is compared with.
set legend {
    A {XMn1 5 0.5 NG NG VSS}
    B {XMn2 5 0.5 NG PG RS}
    X {XD 5 0.5 VSS VSS VSS}
}
set y [device_row n $x0 [expr {$y - 1.5}] XBBBBBBBBAABBBBBBBBX $legend]
set legend {
    A {XMn1 5 0.5 NG NG VSS}
    B {XMn2 5 0.5 NG PG RS}
    v {XMva 2 2 VX VD VSS}
    w {XMvc 0.5 2 VD VB VSS}
    X {XD 5 0.5 VSS VSS VSS}
    Y {XD 2 2 VSS VSS VSS}
}
set y [device_row n $x0 [expr {$y - 1.5}] XBBBBBBBBAABBBBBBBBXYvwY $legend]

# Draw the rectifier pair in ABBA order so both halves share one centroid
set legend {
    A {XM1 5 2 G1 C VSS}
    B {XM2 5 2 G2 C2 VSS}
    X {XD 5 2 VSS VSS VSS}
}
set y [device_row n $x0 [expr {$y - 1.5}] XABBAABBAABBAABBAX $legend]

# Draw the resistors as straight bars inside one substrate ring
puts "xosc_reg: resistors"
set ringTop [expr {$y - 2.1}]
set resX [expr {$x0 + 1.5}]
set cy [expr {$ringTop - 5.5}]
lassign [resistor_chain XRb 0.35 30 10 [expr {$resX + 17.1}] $cy] left right ends
via1 [expr {$left - 0.6}] [lindex $ends 0]
to_trunk G2 [lindex $ends 0] [expr {$left - 0.6}]
via1 [expr {$left - 0.6}] [lindex $ends end]
to_trunk G1 [lindex $ends end] [expr {$left - 0.6}]

# Fold the zero resistor into two bars beside XRb, so both ends face the bus
lassign [resistor_chain XRz 0.35 7.5 2 [expr {$resX + 42.0}] $cy] left right ends
via1 [expr {$left - 0.6}] [lindex $ends 0]
to_trunk VD [lindex $ends 0] [expr {$left - 0.6}]
via1 [expr {$left - 0.6}] [lindex $ends end]
to_trunk VZ [lindex $ends end] [expr {$left - 0.6}]

set cy [expr {$cy - 10.5}]
lassign [resistor_chain XRf 0.35 50 10 [expr {$resX + 27.1}] $cy] left right ends
via1 [expr {$left - 0.6}] [lindex $ends 0]
to_trunk C [lindex $ends 0] [expr {$left - 0.6}]
via1 [expr {$left - 0.6}] [lindex $ends end]
to_trunk CF [lindex $ends end] [expr {$left - 0.6}]

# Draw XRv as thirteen bars of XRp's own size, so the VGS/R current and the PTAT current share
# one sheet and one contact resistance, and keep XRp one bar beside them
set cy [expr {$cy - 18.5}]
lassign [resistor_chain XRv 1.41 94.5 13 [expr {$resX + 49.35}] $cy] left right ends
via1 [expr {$left - 0.6}] [lindex $ends 0]
to_trunk VX [lindex $ends 0] [expr {$left - 0.6}]
hwire metal1 [lindex $ends end] [expr {$right - 0.6}] [expr {$right + 2.5}] 0.6
set cy [expr {[lindex $ends 0] - 1.89}]
lassign [resistor_chain XRp 1.41 94.5 1 [expr {$resX + 49.35}] $cy] left right ends
via1 [expr {$left - 0.6}] $cy
to_trunk RS $cy [expr {$left - 0.6}]
set ringRight [expr {$right + 2.5}]
hwire metal1 $cy [expr {$right - 0.6}] $ringRight 0.6
set ringBottom [expr {$cy - 2.5}]
tap_ring p [expr {$x0 - 0.8}] $ringBottom $ringRight $ringTop
via1 [expr {$x0 - 0.8}] [expr {$cy - 1.2}]
to_trunk VSS [expr {$cy - 1.2}] [expr {$x0 - 0.8}]
set y [expr {$ringBottom - 1.0}]

# Put the ripple caps below the resistors
puts "xosc_reg: capacitors"
set y [right_cap XCr 24 24 $x0 $y N VSS]
set y [right_cap XCm 24 24 $x0 $y M VSS]

# Stack the left column caps, with XCx and XCa level with XM1 and XRb to keep G1 short.
# XCx lands on the XI trunk, the first in the bus, so XI stays short as well.
set y 0.0
set y [left_cap XCc1 22.57 22.57 -3.0 $y C VDD]
set y [left_cap XCc2 22.57 22.57 -3.0 $y C VDD]
set y [left_cap XCv1 30 30 -3.0 $y VZ VSS]
set y [left_cap XCg2 30 30 -3.0 $y G2 VSS]
set y [left_cap XCx 12 12 -3.0 $y G1 XI]
set y [left_cap XCa 10.5 10.5 -3.0 $y G1 VSS]
set y [left_cap XCf1 22.57 22.57 -3.0 $y CF VDD]
set y [left_cap XCf2 22.57 22.57 -3.0 $y CF VDD]
set y [left_cap XCv2 30 30 -3.0 $y VZ VSS]

# Draw the trunks, then port labels in schematic order and probe labels
puts "xosc_reg: bus and labels"
foreach net $trunkNets {
    set low [tcl::mathfunc::min {*}$trunkSpan($net)]
    set high [tcl::mathfunc::max {*}$trunkSpan($net)]
    vwire metal3 $trunkX($net) [expr {$low - 0.4}] [expr {$high + 0.4}] 0.4
    set labelY($net) [expr {($low + $high) / 2.0}]
}
set index 1
foreach net {XI IBIAS ICORE ENABLE VDD VSS} {
    square metal3 $trunkX($net) $labelY($net) 0.2
    label $net c metal3
    port make $index
    incr index
}
foreach net {C CF M N Q G1 G2 C2 S2 T VB VD VZ VX PG NG RS D} {
    square metal3 $trunkX($net) $labelY($net) 0.2
    label $net c metal3
}

# Check and write
select top cell
drc on
drc check
drc catchup
puts "xosc_reg: magic DRC errors [drc list count total]"
writeall force
gds write xosc_reg.gds
puts "xosc_reg: wrote build/layout/xosc_reg.gds"
quit -noprompt
