# xosc_reg layout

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

# Define geometry helpers in um

proc grid {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.19
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

proc hwire {layer y x0 x1 {width 0.4}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 {width 0.32}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# Give every net one metal3 trunk in the bus
set trunkNets {XI G1 VSS G2 C2 C CF VDD M T ICORE IBIAS N Q S2 D ENABLE VB VD VX PG NG RS}
set index 0
foreach net $trunkNets {
    set trunkX($net) [expr {0.5 + $index}]
    set trunkSpan($net) {}
    incr index
}

# Run a metal2 track to its trunk
proc to_trunk {net y x} {
    global trunkX trunkSpan
    hwire metal2 $y $trunkX($net) $x
    via2 $trunkX($net) $y
    lappend trunkSpan($net) $y
}

# Run a metal4 strap to its trunk
proc strap_to_trunk {net y x} {
    global trunkX trunkSpan
    hwire metal4 $y $trunkX($net) $x 0.6
    via3 $trunkX($net) $y
    lappend trunkSpan($net) $y
}

# Draw a tap strip with contacts down its middle
proc tap_strip {kind x0 y0 x1 y1} {
    set horizontal [expr {($x1 - $x0) > ($y1 - $y0)}]
    rect ${kind}subdiff $x0 $y0 $x1 $y1
    if {$horizontal} {
        set yc [expr {($y0 + $y1) / 2.0}]
        rect ${kind}subdiffcont [expr {$x0 + 0.2}] [expr {$yc - 0.085}] [expr {$x1 - 0.2}] [expr {$yc + 0.085}]
        rect locali [expr {$x0 + 0.1}] [expr {$yc - 0.185}] [expr {$x1 - 0.1}] [expr {$yc + 0.185}]
        rect viali [expr {$x0 + 0.2}] [expr {$yc - 0.085}] [expr {$x1 - 0.2}] [expr {$yc + 0.085}]
        rect metal1 [expr {$x0 + 0.1}] [expr {$yc - 0.175}] [expr {$x1 - 0.1}] [expr {$yc + 0.175}]
    } else {
        set xc [expr {($x0 + $x1) / 2.0}]
        rect ${kind}subdiffcont [expr {$xc - 0.085}] [expr {$y0 + 0.8}] [expr {$xc + 0.085}] [expr {$y1 - 0.8}]
        rect locali [expr {$xc - 0.185}] [expr {$y0 + 0.1}] [expr {$xc + 0.185}] [expr {$y1 - 0.1}]
        rect viali [expr {$xc - 0.085}] [expr {$y0 + 0.8}] [expr {$xc + 0.085}] [expr {$y1 - 0.8}]
        rect metal1 [expr {$xc - 0.175}] [expr {$y0 + 0.1}] [expr {$xc + 0.175}] [expr {$y1 - 0.1}]
    }
}

# Draw a tap ring centred on an outline
proc tap_ring {kind x0 y0 x1 y1} {
    tap_strip $kind [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y0 + 0.3}]
    tap_strip $kind [expr {$x0 - 0.3}] [expr {$y1 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
    tap_strip $kind [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x0 + 0.3}] [expr {$y1 + 0.3}]
    tap_strip $kind [expr {$x1 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
}

# Place one finger with its diffusion centred on (cx, cy).
# The generator centres the cell on a box that includes the bottom gate contact,
# hence the offsets, and it draws the gate contact below the diffusion only.
proc finger {name kind w l cx cy} {
    if {$kind eq "n"} {
        set px [grid [expr {$cx - $l / 2.0 - 0.29}]]
        set py [grid [expr {$cy - $w / 2.0 - 0.44}]]
        box values $px $py $px $py
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 0 topc 0 botc 1
    } else {
        set px [grid [expr {$cx - $l / 2.0 - 0.47}]]
        set py [grid [expr {$cy - $w / 2.0 - 0.5}]]
        box values $px $py $px $py
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf 1 guard 0 topc 0 botc 1
    }
}

set fingerCount [dict create]

# Draw a row of single fingers inside its own tap ring and return its lower edge.
# Source and drain straps rise to tracks above the row, gate straps drop to
# tracks below it, and anything on the ring's net lands on the ring itself.
proc device_row {kind x0 ytop pattern legend} {
    set ringNet [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set padDrop [expr {$kind eq "n" ? 0.275 : 0.32}]

    global fingerCount

    # Collect fingers and the nets of each channel
    set x $x0
    set fingers {}
    set topNets {}
    set bottomNets {}
    set wmax 0
    foreach letter [split $pattern ""] {
        lassign [dict get $legend $letter] device w l gate drain source
        set cx [expr {$x + $l / 2.0 + 0.5}]
        set k [expr {[dict exists $fingerCount $device] ? [dict get $fingerCount $device] : 0}]
        dict set fingerCount $device [expr {$k + 1}]
        lappend fingers [list ${device}_$k $w $l $cx $gate $drain $source]
        foreach net [list $drain $source] {
            if {$net ne $ringNet && $net ni $topNets} {lappend topNets $net}
        }
        if {$gate ne $ringNet && $gate ni $bottomNets} {lappend bottomNets $gate}
        set wmax [expr {max($wmax, $w)}]
        set x [expr {$cx + $l / 2.0 + 0.5}]
    }
    set x1 $x

    # Stack the ring, tracks and fingers
    set ringTop [expr {$ytop - 0.6}]
    set index 0
    foreach net $topNets {
        set trackY($net) [expr {$ringTop - 0.9 - 0.8 * ([llength $topNets] - 1 - $index)}]
        incr index
    }
    set cy [expr {$ringTop - 0.9 - 0.8 * [llength $topNets] - $wmax / 2.0 - 0.3}]
    set index 0
    foreach net $bottomNets {
        set gateY($net) [expr {$cy - $wmax / 2.0 - 1.3 - 0.8 * $index}]
        incr index
    }
    set ringBottom [expr {$cy - $wmax / 2.0 - 1.3 - 0.8 * [llength $bottomNets] - 0.3}]
    set trackY($ringNet) $ringTop
    set gateY($ringNet) $ringBottom

    # Place fingers and strap them
    foreach finger $fingers {
        lassign $finger name w l cx gate drain source
        finger $name $kind $w $l $cx $cy
        foreach net [list $source $drain] side {-1 1} {
            set sx [expr {$cx + $side * ($l / 2.0 + 0.145)}]
            vwire metal1 $sx $cy [expr {$trackY($net) + 0.16}]
            if {$net ne $ringNet} {
                via1 $sx $trackY($net)
                lappend reach($net) $sx
            }
        }
        set gy [expr {$cy - $w / 2.0 - $padDrop}]
        vwire metal1 $cx $gy [expr {$gateY($gate) - 0.16}]
        if {$gate ne $ringNet} {
            via1 $cx $gateY($gate)
            lappend gateReach($gate) $cx
        }
    }

    # Run the tracks out to the bus
    foreach net $topNets {
        to_trunk $net $trackY($net) [expr {max([tcl::mathfunc::max {*}$reach($net)], $x0) + 0.3}]
    }
    foreach net $bottomNets {
        to_trunk $net $gateY($net) [expr {[tcl::mathfunc::max {*}$gateReach($net)] + 0.3}]
    }

    # Close the ring and tie it to its trunk
    set rx0 [expr {$x0 - 0.8}]
    set rx1 [expr {$x1 + 0.8}]
    if {$kind eq "n"} {
        tap_ring p $rx0 $ringBottom $rx1 $ringTop
    } else {
        tap_ring n $rx0 $ringBottom $rx1 $ringTop
        rect nwell [expr {$rx0 - 0.6}] [expr {$ringBottom - 0.6}] [expr {$rx1 + 0.6}] [expr {$ringTop + 0.6}]
    }
    via1 $rx0 $cy
    to_trunk $ringNet $cy $rx0
    return [expr {$ringBottom - 0.6}]
}

# Place a chain of straight resistor bars, joined in metal1 at alternate ends
proc resistor_chain {name width l bars cx cy} {
    set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} $width]
    box values 0 0 0 0
    magic::gencell $generator $name w $width l $l nx $bars guard 0
    select cell $name
    rotate 90

    # Centre the bars on (cx, cy), reading the box in 5 nm internal units
    lassign [box values] bx0 by0 bx1 by1
    move to [grid [expr {$cx - ($bx1 - $bx0) * 0.0025}]] [grid [expr {$cy - ($by1 - $by0) * 0.0025}]]
    select clear

    # Join the bar ends
    set pitch [expr {$width + 0.48}]
    set ends {}
    for {set i 0} {$i < $bars} {incr i} {
        lappend ends [expr {$cy + ($i - ($bars - 1) / 2.0) * $pitch}]
    }
    set left [expr {$cx - $l / 2.0 - 1.0}]
    set right [expr {$cx + $l / 2.0 + 1.0}]
    for {set i 0} {$i < $bars - 1} {incr i} {
        set px [expr {$i % 2 == 0 ? $right : $left}]
        rect metal1 [expr {$px - 0.25}] [expr {[lindex $ends $i] - 0.125}] \
            [expr {$px + 0.25}] [expr {[lindex $ends [expr {$i + 1}]] + 0.125}]
    }
    return [list $left $right $ends]
}

# Place a MIM unit and return its centre
proc mim {name w l x0 ytop} {
    set py [grid [expr {$ytop - $l - 0.4}]]
    box values [grid $x0] $py [grid $x0] $py
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    return [list [expr {$x0 + $w / 2.0 + 0.93}] [expr {$ytop - $l / 2.0 - 0.2}]]
}

# Strap a left column capacitor to the bus in metal4.
# The top plate leaves over the upper edge, because the metal4 strip of the
# bottom plate covers the side that faces the bus.
proc left_cap {name w l xright ytop top bottom} {
    set x0 [expr {$xright - $w - 1.86}]
    lassign [mim $name $w $l $x0 [expr {$ytop - 1.6}]] cx cy
    strap_to_trunk $bottom $cy [expr {$cx + $w / 2.0 + 0.67}]
    set tabX [expr {$cx - 0.5}]
    set strapY [expr {$cy + $l / 2.0 + 1.0}]
    vwire metal4 $tabX $cy [expr {$strapY + 0.3}] 0.8
    strap_to_trunk $top $strapY $tabX
    return [expr {$cy - $l / 2.0 - 1.2}]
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
    w {XMvc 2 1 VD VB VSS}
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
set y [left_cap XCv 30 30 -3.0 $y VD VSS]
set y [left_cap XCg2 30 30 -3.0 $y G2 VSS]
set y [left_cap XCx 12 12 -3.0 $y G1 XI]
set y [left_cap XCa 10.5 10.5 -3.0 $y G1 VSS]
set y [left_cap XCf1 22.57 22.57 -3.0 $y CF VDD]
set y [left_cap XCf2 22.57 22.57 -3.0 $y CF VDD]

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
foreach net {C CF M N Q G1 G2 C2 S2 T VB VD VX PG NG RS D} {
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
