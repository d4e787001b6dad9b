# xosc_cmp layout

# Clear old outputs
file mkdir build/layout
foreach old [glob -nocomplain build/layout/xosc_cmp.*] {
    file delete $old
}

# Open a fresh top cell
cd build/layout
drc off
undo disable
snap internal
cellname rename (UNNAMED) xosc_cmp
puts "xosc_cmp: drawing"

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
# The fast nets take the trunks nearest the rows, o2 the nearest. Nets that swing in opposite
# directions (inp and inn, pa and pb, pa and d1, d1 and o2) have a quiet trunk between them,
# since metal3 neighbours 0.6 um apart couple about 0.09 fF per um.
set trunkNets {XI inp VSS inn vm bot ENABLE foot tailp hs outb OUT d1 pb VDD pa tailg vbp o2}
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
    # Straps over 0.15 um channels are narrowed to the contact columns, because two full
    # straps there come 0.12 um apart.
    foreach finger $fingers {
        lassign $finger name w l cx gate drain source
        finger $name $kind $w $l $cx $cy
        set strap [expr {$l < 0.3 ? 0.23 : 0.32}]
        foreach net [list $source $drain] side {-1 1} {
            set sx [expr {$cx + $side * ($l / 2.0 + 0.145)}]
            vwire metal1 $sx $cy [expr {$trackY($net) + 0.16}] $strap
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

# Place an array of straight resistor bars and return the x of both ends and each bar's y
proc resistor_bars {name width l bars cx cy} {
    set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} $width]
    box values 0 0 0 0
    magic::gencell $generator $name w $width l $l nx $bars guard 0
    select cell $name
    rotate 90

    # Centre the bars on (cx, cy), reading the box in 5 nm internal units
    lassign [box values] bx0 by0 bx1 by1
    move to [grid [expr {$cx - ($bx1 - $bx0) * 0.0025}]] [grid [expr {$cy - ($by1 - $by0) * 0.0025}]]
    select clear

    set pitch [expr {$width + 0.48}]
    set ends {}
    for {set i 0} {$i < $bars} {incr i} {
        lappend ends [expr {$cy + ($i - ($bars - 1) / 2.0) * $pitch}]
    }
    return [list [expr {$cx - $l / 2.0 - 1.0}] [expr {$cx + $l / 2.0 + 1.0}] $ends]
}

# Join two neighbouring bar ends in metal1
proc join_bars {x ends i} {
    rect metal1 [expr {$x - 0.25}] [expr {[lindex $ends $i] - 0.125}] \
        [expr {$x + 0.25}] [expr {[lindex $ends [expr {$i + 1}]] + 0.125}]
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

# Start the blocks right of the bus, each row closed by shorted dummies (XD) that LVS drops
set x0 20.0

# Draw all thirteen resistors as pairs of equal bars in one array with a dummy bar at each end.
# The two halves of each load sit in ABBA order between the two input bias strings.
puts "xosc_cmp: resistors"
set ringTop 0.0
set bars 28
set cy [expr {$ringTop - 1.5 - ($bars - 1) * 0.83 / 2.0}]
lassign [resistor_bars XR 0.35 50 $bars [expr {$x0 + 28.6}] $cy] left right ends

# Join each pair at its right end, and the series nodes of each string at the left
for {set i 1} {$i < $bars - 1} {incr i 2} {
    join_bars $right $ends $i
}
foreach i {2 4 8 12 16 18 22 24} {
    join_bars $left $ends $i
}

# Take the string and load ends to the bus
foreach {i net} {1 vm 6 inp 7 pa 8 VSS 10 pb 11 pb 12 VSS 14 pa 15 inn 20 vm 21 vbp 24 vm 26 bot} {
    via1 [expr {$left - 0.6}] [lindex $ends $i]
    to_trunk $net [lindex $ends $i] [expr {$left - 0.6}]
}

# Tie the dummy bars to the ring and the bus
set ringRight [expr {$right + 2.5}]
foreach i [list 0 [expr {$bars - 1}]] {
    hwire metal1 [lindex $ends $i] [expr {$right - 0.6}] $ringRight 0.6
    via1 [expr {$left - 0.6}] [lindex $ends $i]
    to_trunk VSS [lindex $ends $i] [expr {$left - 0.6}]
}
set ringBottom [expr {[lindex $ends 0] - 1.5}]
tap_ring p [expr {$x0 - 0.8}] $ringBottom $ringRight $ringTop
via1 [expr {$x0 - 0.8}] [expr {$ringTop - 0.8}]
to_trunk VSS [expr {$ringTop - 0.8}] [expr {$x0 - 0.8}]
set y [expr {$ringBottom - 2.1}]

# Draw the input pair in ABBA order so both halves share one centroid. Every other finger is
# turned, so drains face drains of the same half and sources face sources.
# The hysteresis switches sit at the bus end, two tail units keep their gate tracks off the
# input gates, and the other four close the row.
puts "xosc_cmp: PMOS rows"
set legend {
    n {xmhn 0.5 0.5 OUT pa hs}
    p {xmhp 0.5 0.5 outb pb hs}
    A {xm1 4 1 inp pa tailp}
    a {xm1 4 1 inp tailp pa}
    B {xm2 4 1 inn pb tailp}
    b {xm2 4 1 inn tailp pb}
    P {xmtailp 4 2 vbp tailp VDD}
    Z {XD 0.5 0.5 VDD VDD VDD}
    X {XD 4 1 VDD VDD VDD}
    Y {XD 4 2 VDD VDD VDD}
}
set y [device_row p $x0 $y ZnpZPPXaBbAaBbAaBbAaBbAaBbAaBbAXPPPPY $legend]

# Interdigitate the gain-stage pair, turned as the input pair, with the devices on o2 and OUT
# nearest the bus
set legend {
    r {xmrest 0.42 0.15 ENABLE o2 VDD}
    c {xmbleed2 2 2 vbp o2 VDD}
    s {xmpb 0.42 0.15 OUT outb VDD}
    u {xmpo 1.3 0.35 o2 OUT VDD}
    A {xm3 4 0.5 pa d1 tailg}
    a {xm3 4 0.5 pa tailg d1}
    B {xm4 4 0.5 pb o2 tailg}
    b {xm4 4 0.5 pb tailg o2}
    d {xmbleed1 2 2 vbp d1 VDD}
    G {xmtailg 4 2 vbp tailg VDD}
    h {xmhys 1.6 20 vbp hs VDD}
    X {XD 4 0.5 VDD VDD VDD}
    Y {XD 4 2 VDD VDD VDD}
}
set y [device_row p $x0 [expr {$y - 1.5}] rcsuXaBbAXdGGGYh $legend]

# Split each mirror device into two fingers of half width, so the pair can interleave, and turn
# them as the pairs above
puts "xosc_cmp: NMOS row"
set legend {
    o {xmno 0.42 0.15 o2 OUT VSS}
    b {xmnb 0.42 0.15 OUT outb VSS}
    A {xm5 1 2 d1 d1 foot}
    a {xm5 1 2 d1 foot d1}
    B {xm6 1 2 d1 o2 foot}
    e {xm6 1 2 d1 foot o2}
    f {xmfoot 2 0.15 ENABLE foot VSS}
    c {xmcut 2 0.15 ENABLE bot VSS}
    X {XD 1 2 VSS VSS VSS}
}
set y [device_row n $x0 [expr {$y - 2.5}] obXaBeAXffc $legend]

# Put the reference diode last, since only bias nets reach it
set legend {
    R {xmref 4 2 vbp vbp VDD}
    o {xmoff 0.42 0.15 ENABLE vbp VDD}
    Y {XD 4 2 VDD VDD VDD}
}
set y [device_row p $x0 [expr {$y - 2.5}] YRYo $legend]

# Stack the coupling caps as two equal units, bottom plates on XI and VSS
puts "xosc_cmp: capacitors"
set y [left_cap xcin 15.7 15.7 -3.0 0.0 inp XI]
set y [left_cap xcref 15.7 15.7 -3.0 $y inn VSS]

# Draw the trunks, then port labels in schematic order and probe labels
puts "xosc_cmp: bus and labels"
foreach net $trunkNets {
    set low [tcl::mathfunc::min {*}$trunkSpan($net)]
    set high [tcl::mathfunc::max {*}$trunkSpan($net)]
    vwire metal3 $trunkX($net) [expr {$low - 0.4}] [expr {$high + 0.4}] 0.4
    set labelY($net) [expr {($low + $high) / 2.0}]
}
set index 1
foreach net {XI ENABLE OUT VDD VSS} {
    square metal3 $trunkX($net) $labelY($net) 0.2
    label $net c metal3
    port make $index
    incr index
}
foreach net {inp inn pa pb vm bot vbp tailp hs outb tailg d1 o2 foot} {
    square metal3 $trunkX($net) $labelY($net) 0.2
    label $net c metal3
}

# Check and write
select top cell
drc on
drc check
drc catchup
puts "xosc_cmp: magic DRC errors [drc list count total]"
writeall force
gds write xosc_cmp.gds
puts "xosc_cmp: wrote build/layout/xosc_cmp.gds"
quit -noprompt
