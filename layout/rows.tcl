# Row, bus and capacitor drawing for the block layouts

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
