# xosc core layout

# Start the cell
file mkdir build/layout
cd build/layout
file delete -force xosc_core.gds xosc_core.mag
units internal
snap internal
cellname rename (UNNAMED) xosc_core
set hits {}

# Paint in um (the internal grid is 5 nm)
proc um {v} { return [expr {round($v * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc bbox {} {
    lmap v [box values] {expr {$v / 200.0}}
}

# Place a generated device with its bounding box at x y
proc place {x y device name args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [select bbox] x1 y1
    move e [expr {[um $x] - $x1}]
    move n [expr {[um $y] - $y1}]
    box values {*}[select bbox]
    select clear
    bbox
}

# Channel trunks
# Every net has one vertical metal3 trunk in a channel at the left. Rows reach it on metal2
# tracks and the capacitors on metal4 buses, so nets cross only on different layers. XO and XI
# take the two ends of the channel to keep their coupling low.
set nets {XO ICORE SCREEN SCREEN_B VDD xd0 xd1 xw1 xw2 xw3 xs1 xs2 xs3 pcas xp1 nbias
          enable_b xe0 xr0 xa1 xa2 xa3 amp xt1 xt2 xn1 xn2 xn3 gate sense vref
          VSS XI}
set pitch 1.2
set index 0
foreach net $nets {
    set trunk($net) [expr {1.0 + $index * $pitch}]
    incr index
}
set x0 [expr {1.0 + $index * $pitch + 2.0}]

# Record a landing on a trunk
proc land {net y} {
    global hits
    lappend hits [list $net $y]
}

# Vias
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Run a metal2 track from x to its trunk
proc track {net y x} {
    global trunk
    rect metal2 [expr {$trunk($net) - 0.2}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    via2 $trunk($net) $y
    land $net $y
}

# Tap ring of li and metal1, tied to its net at the lower left corner
proc ring {kind net x1 y1 x2 y2} {
    set c [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set d [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    foreach {a b e f} [list $x1 $y1 $x2 [expr {$y1 + 0.17}] $x1 [expr {$y2 - 0.17}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + 0.17}] $y2 [expr {$x2 - 0.17}] $y1 $x2 $y2] {
        rect $d [expr {$a - 0.12}] [expr {$b - 0.12}] [expr {$e + 0.12}] [expr {$f + 0.12}]
        rect $c $a $b $e $f
        rect locali [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$e + 0.08}] [expr {$f + 0.08}]
        rect viali $a $b $e $f
        rect metal1 [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$e + 0.06}] [expr {$f + 0.06}]
    }
    set xm [expr {$x1 + 0.085}]
    set ym [expr {$y1 + 0.085}]
    via1 $xm $ym
    track $net $ym [expr {$xm + 0.3}]
}

# Row of MOSFETs
# Each unit is a list {name type w l nf gate even odd}, whose even diffusion columns go to the
# net even and odd ones to the net odd. Columns drop on metal1 to tracks below the row, and
# gates rise from a metal1 strap over the top poly contacts to tracks above it. Bottom poly
# contacts are left out so that the columns can pass.
proc mosrow {y units {gap 1.0}} {
    global x0
    set below {}
    set above {}
    set height 0
    foreach unit $units {
        lassign $unit name type w l nf gate even odd
        foreach net [list $even $odd] {
            if {[lsearch $below $net] < 0} { lappend below $net }
        }
        if {[lsearch $above $gate] < 0} { lappend above $gate }
        set height [expr {max($height, $w)}]
    }
    set bottom [expr {$y + 0.6 * [llength $below] + 0.6}]
    set top [expr {$bottom + $height + 0.435 + 0.6}]
    set x [expr {$x0 + 1.5}]
    set reach {}

    foreach unit $units {
        lassign $unit name type w l nf gate even odd
        set lift [expr {$type eq "nfet" ? 0.13 : 0.31}]
        lassign [place $x [expr {$bottom - $lift}] sky130_fd_pr__${type}_01v8 $name \
                     w $w l $l nf $nf guard 0 botc 0] bx1 by1 bx2 by2
        set cx [expr {($bx1 + $bx2) / 2.0}]
        set step [expr {$l + 0.29}]

        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $odd : $even}]
            set ty [expr {$y + 0.6 + 0.6 * [lsearch $below $net]}]
            set cxk [expr {$cx + ($k - $nf / 2.0) * $step}]
            rect metal1 [expr {$cxk - 0.115}] [expr {$ty - 0.15}] [expr {$cxk + 0.115}] $bottom
            via1 $cxk $ty
            dict set reach $net [expr {$cxk + 0.3}]
        }

        # Join the pads of a device with both diffusions on one net
        # At l 0.15 its two via1 pads on one track sit 0.12 um apart, under the metal1 spacing.
        if {$even eq $odd} {
            set ty [expr {$y + 0.6 + 0.6 * [lsearch $below $even]}]
            set edge [expr {$nf * $step / 2.0 + 0.16}]
            rect metal1 [expr {$cx - $edge}] [expr {$ty - 0.16}] [expr {$cx + $edge}] [expr {$ty + 0.16}]
        }

        set gy [expr {$bottom + $w}]
        set half [expr {$nf * $step / 2.0 - 0.05}]
        rect metal1 [expr {$cx - $half}] [expr {$gy + 0.16}] \
            [expr {$cx + $half}] [expr {$gy + 0.435}]
        set ty [expr {$top + 0.6 * [lsearch $above $gate]}]
        rect metal1 [expr {$cx - 0.115}] [expr {$gy + 0.3}] [expr {$cx + 0.115}] $ty
        via1 $cx $ty
        dict set reach "g$gate" [expr {$cx + 0.3}]

        set x [expr {$bx2 + $gap}]
    }

    # Tracks to the channel
    foreach net $below {
        track $net [expr {$y + 0.6 + 0.6 * [lsearch $below $net]}] [dict get $reach $net]
    }
    foreach net $above {
        track $net [expr {$top + 0.6 * [lsearch $above $net]}] [dict get $reach "g$net"]
    }
    return [list [expr {$x - $gap + 1.5}] [expr {$top + 0.6 * [llength $above] + 0.3}]]
}

# Group of rows inside one tap ring
proc group {kind y rows} {
    global x0
    set right 0
    set ytop [expr {$y + 1.0}]
    set strips {}
    set first 1
    foreach row $rows {
        if {!$first} {
            lappend strips [expr {$ytop + 0.5}]
            set ytop [expr {$ytop + 1.2}]
        }
        set first 0
        lassign [mosrow $ytop $row] xr ytop
        set right [expr {max($right, $xr)}]
    }
    set net [expr {$kind eq "p" ? "VSS" : "VDD"}]
    ring $kind $net [expr {$x0 + 0.3}] [expr {$y + 0.3}] $right [expr {$ytop + 0.3}]

    # Tap strips between rows
    # They carry no metal1, so the columns and gate stubs that cross them stay free, and they
    # keep every diffusion within the 15 um latch-up distance of a tap.
    set c [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set d [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    foreach ys $strips {
        rect $d [expr {$x0 + 0.3}] [expr {$ys - 0.205}] $right [expr {$ys + 0.205}]
        rect $c [expr {$x0 + 0.3}] [expr {$ys - 0.085}] $right [expr {$ys + 0.085}]
        rect locali [expr {$x0 + 0.3}] [expr {$ys - 0.165}] $right [expr {$ys + 0.165}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x0}] $y [expr {$right + 0.5}] [expr {$ytop + 0.6}]
    }
    return [expr {$ytop + 3.0}]
}

# Resistors
puts "placing resistors"
set y 4.0
set base $y
# Each resistor is a set of equal straight segments side by side, joined head to head in
# metal1 from the bottom head of its first segment. The reference divider is one array of
# eleven equal segments whose outer two are dummies tied to VSS, so that every unit of the
# ratio sees the same neighbours.
set resistors {
    XRF   3 105.73 {XI XO}
    XRB   2 105.4  {amp gate}
    XRS   5 126.96 {XO sense}
    XRCAS 2 129.15 {xp1 pcas}
    XRDEG 5 113.44 {xt1 xt2}
    XRR  11 126.1  {VSS VSS}
}
set below {}
set above {}
foreach {name count length ends} $resistors {
    lassign $ends a b
    if {[lsearch $below $a] < 0} { lappend below $a }
    set side [expr {$count % 2 ? "above" : "below"}]
    if {[lsearch [set $side] $b] < 0} { lappend $side $b }
}
lappend below xr0
lappend above vref
set bottom [expr {$y + 1.0 + 0.6 * [llength $below] + 1.0}]
set x [expr {$x0 + 2.0}]
set hi 0
set heads {}
foreach {name count length ends} $resistors {
    lassign [place $x $bottom sky130_fd_pr__res_high_po_0p69 $name l $length nx $count guard 0] \
        rx1 ry1 rx2 ry2
    set hi [expr {max($hi, $ry2)}]
    set cx [expr {($rx1 + $rx2) / 2.0}]
    set segments {}
    for {set k 0} {$k < $count} {incr k} {
        lappend segments [expr {$cx + ($k - ($count - 1) / 2.0) * 1.17}]
    }
    lappend heads $name $segments $ry1 $ry2 $ends
    set x [expr {$rx2 + 2.0}]
}
set top [expr {$hi + 1.0}]
set right $x

# Join the segments and take the ends to their tracks
proc stub {sx from to} {
    rect metal1 [expr {$sx - 0.2}] [expr {min($from, $to)}] \
        [expr {$sx + 0.2}] [expr {max($from, $to)}]
    via1 $sx $to
}
proc bridge {s1 s2 y} {
    rect metal1 [expr {$s1 - 0.295}] [expr {$y - 1.0}] [expr {$s2 + 0.295}] [expr {$y + 1.0}]
}
set reach {}
foreach {name segments ry1 ry2 ends} $heads {
    lassign $ends a b
    set count [llength $segments]
    set lower [expr {$ry1 + 1.03}]
    set upper [expr {$ry2 - 1.03}]
    set first 0
    set last [expr {$count - 1}]
    if {$name eq "XRR"} {
        foreach k [list 0 $last] {
            set sx [lindex $segments $k]
            set ty [expr {$y + 1.0 + 0.6 * [lsearch $below VSS]}]
            stub $sx $lower $ty
            dict lappend reach VSS [list $ty $sx]
            set ty [expr {$top + 0.6 * [lsearch $above VSS]}]
            stub $sx $upper $ty
            dict lappend reach VSS [list $ty $sx]
        }
        set first 1
        set last [expr {$count - 2}]
        set a xr0
    }
    set sx [lindex $segments $first]
    set ty [expr {$y + 1.0 + 0.6 * [lsearch $below $a]}]
    stub $sx $lower $ty
    dict lappend reach $a [list $ty $sx]
    for {set k $first} {$k < $last} {incr k} {
        set s1 [lindex $segments $k]
        set s2 [lindex $segments [expr {$k + 1}]]
        bridge $s1 $s2 [expr {($k - $first) % 2 ? $lower : $upper}]
    }
    set sx [lindex $segments $last]
    if {$name eq "XRR"} {
        set ty [expr {$top + 0.6 * [lsearch $above VSS]}]
        stub $sx $upper $ty
        set tap [expr {([lindex $segments 5] + [lindex $segments 6]) / 2.0}]
        set ty [expr {$top + 0.6 * [lsearch $above vref]}]
        stub $tap $upper $ty
        dict lappend reach vref [list $ty $tap]
        continue
    }
    if {$count % 2} {
        set ty [expr {$top + 0.6 * [lsearch $above $b]}]
        stub $sx $upper $ty
    } else {
        set ty [expr {$y + 1.0 + 0.6 * [lsearch $below $b]}]
        stub $sx $lower $ty
    }
    dict lappend reach $b [list $ty $sx]
}
set far {}
dict for {net points} $reach {
    foreach point $points {
        lassign $point ty sx
        set key [list $net $ty]
        if {![dict exists $far $key] || [dict get $far $key] < $sx + 0.3} {
            dict set far $key [expr {$sx + 0.3}]
        }
    }
}
dict for {key end} $far {
    track {*}$key $end
}
set ytop [expr {$top + 0.6 * [llength $above] + 0.5}]
ring p VSS [expr {$x0 + 0.3}] [expr {$y + 0.3}] $right $ytop
set y [expr {$ytop + 3.0}]

# Capacitors
puts "placing capacitors"
# The capacitors sit to the right of the resistors, and their metal4 buses cross over them
# to the channel. The 8 units of Cc form one 2 x 4 array. Its top plates (gate) rise to a bus
# above it and its bottom plate straps (XI) drop to a bus below it.
lassign [place [expr {$right + 4.0}] [expr {$base + 3.0}] sky130_fd_pr__cap_mim_m3_1 XCC \
             w 25 l 25 nx 2 ny 4] bx1 by1 bx2 by2
foreach dx {12.44 40.5} {
    rect metal4 [expr {$bx1 + $dx}] [expr {$by2 - 0.5}] \
        [expr {$bx1 + $dx + 0.52}] [expr {$by2 + 1.5}]
}
rect metal4 [expr {$trunk(gate) - 0.2}] [expr {$by2 + 1.0}] \
    [expr {$bx1 + 41.02}] [expr {$by2 + 1.5}]
via3 $trunk(gate) [expr {$by2 + 1.25}]
land gate [expr {$by2 + 1.25}]
foreach dx {26.34 54.4} {
    rect metal4 [expr {$bx1 + $dx}] [expr {$by1 - 1.5}] \
        [expr {$bx1 + $dx + 0.52}] [expr {$by1 + 0.5}]
}
rect metal4 [expr {$trunk(XI) - 0.2}] [expr {$by1 - 1.5}] [expr {$bx1 + 54.92}] [expr {$by1 - 1.0}]
via3 $trunk(XI) [expr {$by1 - 1.25}]
land XI [expr {$by1 - 1.25}]

# Sense, reference and amplifier output capacitors, bottom plates on VSS
# The generator puts the bottom plate's metal4 strap 1.36 um right of the top plate.
set xc [expr {$bx2 + 4.0}]
set level 2.0
foreach {name net side} {XCS sense 15.8 XCR vref 15.8 XCA amp 30} {
    lassign [place $xc $by1 sky130_fd_pr__cap_mim_m3_1 $name w $side l $side] cx1 cy1 cx2 cy2
    rect metal4 [expr {$cx1 + 1.0}] [expr {$cy2 - 1.0}] \
        [expr {$cx1 + 1.6}] [expr {$by2 + $level + 0.5}]
    rect metal4 [expr {$trunk($net) - 0.2}] [expr {$by2 + $level}] \
        [expr {$cx1 + 1.6}] [expr {$by2 + $level + 0.5}]
    via3 $trunk($net) [expr {$by2 + $level + 0.25}]
    land $net [expr {$by2 + $level + 0.25}]
    rect metal4 [expr {$cx1 + $side + 1.36}] [expr {$by1 - 2.5}] \
        [expr {$cx1 + $side + 1.84}] [expr {$cy1 + 1.0}]
    set level [expr {$level + 1.0}]
    set xc [expr {$cx2 + 4.0}]
}
rect metal4 [expr {$trunk(VSS) - 0.2}] [expr {$by1 - 2.5}] \
    [expr {$xc - 4.0 + 0.5}] [expr {$by1 - 2.0}]
via3 $trunk(VSS) [expr {$by1 - 2.25}]
land VSS [expr {$by1 - 2.25}]
set y [expr {max($y, $by2 + $level + 4.0)}]

# DC loop, bias and cascode bias NMOS
puts "placing NMOS"
# The input pair and its dummies alternate ABBA twice.
set A {nfet 5 0.5 1 sense xt1 xa1}
set B {nfet 5 0.5 1 vref xt2 xa2}
set D {nfet 5 0.5 1 VSS VSS VSS}
set units [list [list XMDP0 {*}$D]]
set order {A B B A A B B A}
for {set k 0} {$k < 8} {incr k} {
    set which [lindex $order $k]
    set name [expr {$which eq "A" ? "XMSENSE" : "XMREF"}]
    lappend units [list ${name}_$k {*}[set $which]]
}
lappend units [list XMDP1 {*}$D]
set row2 {
    {XMT1 nfet 2 4 1 nbias VSS xt1}
    {XMT2 nfet 2 4 1 nbias VSS xt2}
    {XMB3 nfet 2 2 1 nbias VSS nbias}
    {XMK nfet 2 2 1 nbias VSS pcas}
    {XME nfet 4 2 1 nbias VSS enable_b}
    {XMO3 nfet 2 2 1 xa3 VSS xa3}
    {XMO4 nfet 2 2 1 xa3 VSS amp}
}
set y [group p $y [list $units $row2]]

# Gain units and their switches
# The three gain units sit side by side with a shorted dummy at each side of them and at the
# far end of the switches. Fingers are 10 um wide because every finger enters the extracted
# netlist as a transistor of its own and costs simulation time.
set units {{XMDG0 nfet 10 0.35 1 VSS VSS VSS}}
foreach k {1 2 3} {
    lappend units [list XMG$k nfet 10 0.35 12 gate xn$k XO]
}
lappend units {XMDG1 nfet 10 0.35 1 VSS VSS VSS}
foreach k {1 2 3} {
    set gate [expr {$k == 1 ? "VDD" : "SCREEN_B"}]
    for {set f 0} {$f < 10} {incr f} {
        lappend units [list XMN${k}_$f nfet 10 0.15 1 $gate VSS xn$k]
    }
}
lappend units {XMDG2 nfet 10 0.35 1 VSS VSS VSS}
set y [group p $y [list $units]]

# Error amplifier loads and the small PMOS
puts "placing PMOS"
# The loads are split in halves that alternate ABBA.
set units {
    {XML1_0 pfet 2 2 1 xa1 VDD xa1}
    {XML2_0 pfet 2 2 1 xa2 VDD xa2}
    {XML2_1 pfet 2 2 1 xa2 VDD xa2}
    {XML1_1 pfet 2 2 1 xa1 VDD xa1}
    {XMO1 pfet 1 2 1 xa1 VDD amp}
    {XMO2 pfet 1 2 1 xa2 VDD xa3}
    {XMP pfet 2 1 1 xp1 VDD xp1}
    {XMB1 pfet 1 1 1 ICORE VDD nbias}
    {XMEU1 pfet 0.42 16 1 VSS VDD xe0}
    {XMEU2 pfet 0.42 16 1 VSS xe0 enable_b}
    {XMWR pfet 5 0.5 2 enable_b VDD xr0}
}
set y [group n $y [list $units]]

# Source units and the ICORE diode
# Every finger is a unit of its own. Each of the ten groups holds one finger of each source
# unit, and the three diode fingers sit after groups 2, 5 and 8, so the 1:10 ratio is set by
# finger count around a common centre. Switches and cascodes repeat the same order in the rows
# below and above. A dummy at each end of the three rows, with gate and diffusions on VDD,
# gives the outer fingers the same neighbours as the inner ones.
set order {E 1 2 3 1 2 3 D 1 2 3 1 2 3 1 2 3 D 1 2 3 1 2 3 1 2 3 D 1 2 3 1 2 3 E}
set switches {}
set sources {}
set cascodes {}
set count 0
foreach k $order {
    incr count
    if {$k eq "E"} {
        lappend switches [list XMEW_$count pfet 5 0.15 1 VDD VDD VDD]
        lappend sources [list XMES_$count pfet 16 1 1 VDD VDD VDD]
        lappend cascodes [list XMEC_$count pfet 16 0.5 1 VDD VDD VDD]
    } elseif {$k eq "D"} {
        lappend switches [list XMWD_$count pfet 5 0.15 1 VSS VDD xd0]
        lappend sources [list XMD_$count pfet 16 1 1 ICORE xd0 xd1]
        lappend cascodes [list XMDC_$count pfet 16 0.5 1 pcas xd1 ICORE]
    } else {
        set gate [expr {$k == 1 ? "VSS" : "SCREEN"}]
        lappend switches [list XMW${k}_$count pfet 5 0.15 1 $gate VDD xw$k]
        lappend sources [list XMS${k}_$count pfet 16 1 1 ICORE xw$k xs$k]
        lappend cascodes [list XMC${k}_$count pfet 16 0.5 1 pcas xs$k XO]
    }
}
set y [group n $y [list $switches $sources $cascodes]]

# Trunks, ports and net labels
foreach net $nets {
    set low 1e9
    set high -1e9
    foreach hit $hits {
        lassign $hit name ty
        if {$name eq $net} {
            set low [expr {min($low, $ty)}]
            set high [expr {max($high, $ty)}]
        }
    }
    if {$low > $high} { error "net $net has no landing" }
    rect metal3 [expr {$trunk($net) - 0.2}] [expr {$low - 0.5}] \
        [expr {$trunk($net) + 0.2}] [expr {$high + 0.5}]
    set mid($net) [expr {($low + $high) / 2.0}]
}

# Label the trunks, ports first in the schematic's order
proc tag {net} {
    global trunk mid
    set x $trunk($net)
    rect metal3 [expr {$x - 0.2}] $mid($net) [expr {$x + 0.2}] [expr {$mid($net) + 0.4}]
    label $net center metal3
}
set index 1
foreach net {XI XO ICORE SCREEN SCREEN_B VDD VSS} {
    tag $net
    port make $index
    incr index
}
foreach net $nets {
    if {$net in {XI XO ICORE SCREEN SCREEN_B VDD VSS}} { continue }
    tag $net
}

# Check and write the views
select top cell
drc catchup
set errors [drc list count total]
puts "magic drc errors: $errors"
if {$errors > 0} { error "xosc_core has $errors drc errors" }
writeall force
gds write xosc_core.gds
puts "wrote build/layout/xosc_core.gds"
quit -noprompt
