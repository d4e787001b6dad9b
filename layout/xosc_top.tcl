# xosc macro layout

# Clear old outputs
file mkdir build/layout build/lef
foreach old {build/layout/xosc_top.gds build/layout/xosc_top.mag build/lef/xosc_top.lef} {
    file delete -force $old
}

# Open the session
cd build/layout
drc off
undo disable
units internal
snap internal
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
puts "xosc_top: reading cells"

# Define geometry helpers in um

proc grid {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc microns {values} {
    lmap v $values {expr {$v / 200.0}}
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x0 x1 {width 0.4}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc mcon {x y} {
    square viali $x $y 0.085
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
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

proc via4 {x y} {
    square metal4 $x $y 0.59
    square via4 $x $y 0.59
    square metal5 $x $y 0.8
}

# Drop from metal5 onto a metal3 trunk
proc stack {x y} {
    via3 $x $y
    via4 $x $y
}

# Climb from metal1 to metal4
proc riser {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
}

# Check for paint of any cell, own wires included
proc clear {layers x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    select clear
    select area $layers
    set found [lindex [what -list] 0]
    select clear
    return [expr {[llength $found] == 0}]
}

proc need_clear {layers x0 y0 x1 y1 what} {
    if {![clear $layers $x0 $y0 $x1 $y1]} {
        error "$what: $layers in the way inside $x0 $y0 $x1 $y1"
    }
}

# Find a clear landing on a trunk
# The metal4 pad of a stack needs 0.3 um to any other metal4, and its metal5 pad 1.6 um to
# any other metal5. The search steps from one end of the range towards the other.
proc landing {x from to what {metal5 0}} {
    set step [expr {$to > $from ? 0.05 : -0.05}]
    set count [expr {int(abs($to - $from) / 0.05)}]
    for {set k 0} {$k <= $count} {incr k} {
        set y [expr {$from + $k * $step}]
        if {![clear allm4 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]]} {
            continue
        }
        if {$metal5 && ![clear allm5 [expr {$x - 2.4}] [expr {$y - 2.4}] [expr {$x + 2.4}] [expr {$y + 2.4}]]} {
            continue
        }
        return [expr {round($y * 200) / 200.0}]
    }
    error "$what: no clear landing at x $x between $from and $to"
}

# Read a block's outline and the trunk under each port label
proc read_block {cell nets} {
    global outline trunk
    if {![file exists $cell.mag]} { error "build/layout/$cell.mag is missing" }
    load $cell
    select top cell
    set outline($cell) [microns [box values]]
    foreach net $nets {
        box values -1 -1 -1 -1
        findlabel $net
        if {[box values] eq {-1 -1 -1 -1}} { error "$cell has no label $net" }
        select clear
        select region metal3
        set region [select bbox]
        select clear
        if {$region eq {0 0 1 1}} { error "$cell: label $net is not on metal3" }
        set trunk($cell,$net) [microns $region]
    }
}

# Read a kit cell's outline, its abutment box and its pin squares
proc read_kit {cell pins} {
    global outline fixed pin
    load $cell
    select top cell
    set outline($cell) [microns [box values]]
    set fixed($cell) [microns [property FIXED_BBOX]]
    foreach name $pins {
        box values -1 -1 -1 -1
        findlabel $name
        if {[box values] eq {-1 -1 -1 -1}} { error "$cell has no label $name" }
        set pin($cell,$name) [microns [box values]]
    }
}

read_block xosc_core {XI XO ICORE SCREEN SCREEN_B VDD VSS}
read_block xosc_reg {XI IBIAS ICORE ENABLE VDD VSS}
read_block xosc_cmp {XI ENABLE OUT VDD VSS}
read_kit sky130_fd_sc_hd__tapvpwrvgnd_1 {}
read_kit sky130_fd_sc_hd__inv_1 {A Y}
read_kit sky130_fd_sc_hd__inv_2 {A Y}
read_kit sky130_fd_sc_hd__inv_4 {A Y}

# Start the macro
load xosc_top

# Place a cell and return how far it moved
# getcell puts a cell's FIXED_BBOX corner at the box if it has one, and its outline's corner
# otherwise, so the move is read back from the placed instance.
proc place {cell name x y} {
    global outline
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    set use [getcell $cell]
    select clear
    select cell $use
    identify $name
    lassign [microns [select bbox]] x0 y0
    select clear
    lassign $outline($cell) o0 p0
    return [list [expr {$x0 - $o0}] [expr {$y0 - $p0}]]
}

# Place a block with its outline's lower left at x y
proc place_block {cell name x y} {
    global outline trunk
    upvar #0 port port
    lassign $outline($cell) x0 y0 x1 y1
    set dx [expr {$x - $x0}]
    set dy [expr {$y - $y0}]
    lassign [place $cell $name [expr {$x0 + $dx}] [expr {$y0 + $dy}]] mx my
    if {abs($mx - $dx) > 0.001 || abs($my - $dy) > 0.001} { error "$name landed off its place" }
    set outline($name) [list $x $y [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    foreach key [array names trunk $cell,*] {
        set net [lindex [split $key ,] 1]
        lassign $trunk($key) a b c d
        set port($name,$net) [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
}

# Place a row of kit cells with the abutment box of the first at x y
proc place_row {x y cells} {
    global fixed pin
    upvar #0 port port
    foreach {cell name} $cells {
        lassign $fixed($cell) f0 g0 f1 g1
        lassign [place $cell $name $x $y] dx dy
        if {abs($dx + $f0 - $x) > 0.001 || abs($dy + $g0 - $y) > 0.001} { error "$name landed off its place" }
        foreach key [array names pin $cell,*] {
            set pinName [lindex [split $key ,] 1]
            lassign $pin($key) a b c d
            set port($name,$pinName) [list [expr {($a + $c) / 2.0 + $dx}] [expr {($b + $d) / 2.0 + $dy}]]
        }
        set x [expr {$x + $f1 - $f0}]
    }
    return $x
}

proc centre {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Floorplan
# The core sits at the lower left with XO and XI dropping straight to the bottom edge. The
# comparator sits under the regulator with its XI trunk in line with the regulator's, so that
# one metal3 column in the gap between their capacitors and buses feeds both.
set margin 2.0
set channel 8.0
set gap 6.0
set tier 4.3
puts "xosc_top: placing blocks"
place_block xosc_core xcore $margin $channel
set coreRight [lindex $outline(xcore) 2]
set coreTop [lindex $outline(xcore) 3]

lassign $outline(xosc_reg) r0
set regX [expr {$coreRight + $gap}]
set regXI [expr {[lindex $trunk(xosc_reg,XI) 2] - $r0 + $regX}]
set cmpX [expr {$regXI - [lindex $trunk(xosc_cmp,XI) 2] + [lindex $outline(xosc_cmp) 0]}]
if {$cmpX < $coreRight + $gap} { error "the comparator would reach over the core" }
place_block xosc_cmp xcmp $cmpX $channel
set cmpTop [lindex $outline(xcmp) 3]
set cmpRight [lindex $outline(xcmp) 2]
place_block xosc_reg xreg $regX [expr {$cmpTop + $tier}]
set regRight [lindex $outline(xreg) 2]
set regTop [lindex $outline(xreg) 3]
set width [expr {max($regRight, $cmpRight) + $margin}]
set height [expr {max($regTop, $coreTop) + $margin}]
select top cell
expand

# Kit cells
puts "xosc_top: placing kit cells"
set screenX [expr {$margin + 12.0}]
set screenY [expr {$coreTop + 3.0}]
set screenRight [place_row $screenX $screenY {
    sky130_fd_sc_hd__tapvpwrvgnd_1 xtapscreen1
    sky130_fd_sc_hd__inv_1 xscreen1
    sky130_fd_sc_hd__inv_1 xscreen2
    sky130_fd_sc_hd__tapvpwrvgnd_1 xtapscreen2
}]
set clockX [expr {$cmpRight + 4.0}]
set clockY [expr {$channel + 2.0}]
set clockRight [place_row $clockX $clockY {
    sky130_fd_sc_hd__tapvpwrvgnd_1 xtapclock1
    sky130_fd_sc_hd__inv_2 xclk1
    sky130_fd_sc_hd__inv_4 xclk2
    sky130_fd_sc_hd__tapvpwrvgnd_1 xtapclock2
}]
set rowHeight 2.72
select top cell
expand

# Define the SCREEN pull-down's parts
# These are the offsets that the regulator's rows use for a single finger with its gate
# contact below the channel.
proc finger {name w l cx cy} {
    set px [grid [expr {$cx - $l / 2.0 - 0.29}]]
    set py [grid [expr {$cy - $w / 2.0 - 0.44}]]
    box values $px $py $px $py
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 0 topc 0 botc 1
}

proc tap_strip {x0 y0 x1 y1} {
    set horizontal [expr {($x1 - $x0) > ($y1 - $y0)}]
    rect psubdiff $x0 $y0 $x1 $y1
    if {$horizontal} {
        set yc [expr {($y0 + $y1) / 2.0}]
        rect psubdiffcont [expr {$x0 + 0.2}] [expr {$yc - 0.085}] [expr {$x1 - 0.2}] [expr {$yc + 0.085}]
        rect locali [expr {$x0 + 0.1}] [expr {$yc - 0.185}] [expr {$x1 - 0.1}] [expr {$yc + 0.185}]
        rect viali [expr {$x0 + 0.2}] [expr {$yc - 0.085}] [expr {$x1 - 0.2}] [expr {$yc + 0.085}]
        rect metal1 [expr {$x0 + 0.1}] [expr {$yc - 0.175}] [expr {$x1 - 0.1}] [expr {$yc + 0.175}]
    } else {
        set xc [expr {($x0 + $x1) / 2.0}]
        rect psubdiffcont [expr {$xc - 0.085}] [expr {$y0 + 0.8}] [expr {$xc + 0.085}] [expr {$y1 - 0.8}]
        rect locali [expr {$xc - 0.185}] [expr {$y0 + 0.1}] [expr {$xc + 0.185}] [expr {$y1 - 0.1}]
        rect viali [expr {$xc - 0.085}] [expr {$y0 + 0.8}] [expr {$xc + 0.085}] [expr {$y1 - 0.8}]
        rect metal1 [expr {$xc - 0.175}] [expr {$y0 + 0.1}] [expr {$xc + 0.175}] [expr {$y1 - 0.1}]
    }
}

proc tap_ring {x0 y0 x1 y1} {
    tap_strip [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y0 + 0.3}]
    tap_strip [expr {$x0 - 0.3}] [expr {$y1 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
    tap_strip [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x0 + 0.3}] [expr {$y1 + 0.3}]
    tap_strip [expr {$x1 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
}

# Draw the SCREEN pull-down beside the screen row
# Its source rises to the ring, which joins the row's VGND rail, and the drain and gate leave
# on metal2 over the ring.
puts "xosc_top: drawing the SCREEN pull-down"
set pullW 0.42
set pullL 8
set ringX0 [expr {$screenRight + 3.0}]
set pullX [expr {$ringX0 + 1.3 + $pullL / 2.0}]
set pullY [expr {$screenY + $rowHeight / 2.0}]
finger XMPULL $pullW $pullL $pullX $pullY
set ringX1 [expr {$pullX + $pullL / 2.0 + 1.3}]
set ringY0 [expr {$pullY - 2.0}]
set ringY1 [expr {$pullY + 1.8}]
tap_ring $ringX0 $ringY0 $ringX1 $ringY1
set sourceX [expr {$pullX - $pullL / 2.0 - 0.145}]
set drainX [expr {$pullX + $pullL / 2.0 + 0.145}]
vwire metal1 $sourceX $pullY $ringY1 0.32
vwire metal1 $drainX $pullY [expr {$pullY + 0.9}] 0.32
via1 $drainX [expr {$pullY + 0.9}]
set gateY [expr {$pullY - $pullW / 2.0 - 0.275}]
vwire metal1 $pullX [expr {$gateY - 0.6}] $gateY 0.32
via1 $pullX [expr {$gateY - 0.6}]

# Join the screen row's rails to the ring and lift them to metal4
set vgndX [expr {$screenX - 2.5}]
set vpwrX [expr {$screenX - 1.0}]
hwire metal1 $screenY [expr {$vgndX - 0.2}] $ringX0 0.48
hwire metal1 [expr {$screenY + $rowHeight}] [expr {$vpwrX - 0.2}] $screenX 0.48
riser $vgndX $screenY
riser $vpwrX [expr {$screenY + $rowHeight}]

# Tie the pull-down's gate to the VPWR riser on metal2
set low [expr {$ringY0 - 1.5}]
vwire metal2 $pullX $low [expr {$gateY - 0.6}] 0.32
hwire metal2 $low $vpwrX $pullX 0.32
vwire metal2 $vpwrX $low [expr {$screenY + $rowHeight}] 0.32

# Routing helpers with clearance checks
proc rise4 {x y0 y1 what {width 0.6}} {
    need_clear allm4 [expr {$x - $width / 2.0 - 0.3}] [expr {min($y0, $y1) + 0.5}] \
        [expr {$x + $width / 2.0 + 0.3}] [expr {max($y0, $y1) - 0.5}] $what
    vwire metal4 $x $y0 $y1 $width
}

proc run4 {y x0 x1 what {width 0.6}} {
    need_clear allm4 [expr {min($x0, $x1) + 0.5}] [expr {$y - $width / 2.0 - 0.3}] \
        [expr {max($x0, $x1) - 0.5}] [expr {$y + $width / 2.0 + 0.3}] $what
    hwire metal4 $y $x0 $x1 $width
}

proc rise5 {x y0 y1 what {width 1.6} {ends 0.9}} {
    need_clear allm5 [expr {$x - $width / 2.0 - 1.6}] [expr {min($y0, $y1) + $ends}] \
        [expr {$x + $width / 2.0 + 1.6}] [expr {max($y0, $y1) - $ends}] $what
    vwire metal5 $x $y0 $y1 $width
}

proc run5 {y x0 x1 what {width 1.6} {ends 0.9}} {
    need_clear allm5 [expr {min($x0, $x1) + $ends}] [expr {$y - $width / 2.0 - 1.6}] \
        [expr {max($x0, $x1) - $ends}] [expr {$y + $width / 2.0 + 1.6}] $what
    hwire metal5 $y $x0 $x1 $width
}

# Fill a metal4 and metal5 overlap with via4 cuts
proc via4_array {x0 y0 x1 y1} {
    for {set x [expr {$x0 + 0.8}]} {$x <= $x1 - 0.8} {set x [expr {$x + 1.6}]} {
        for {set y [expr {$y0 + 0.8}]} {$y <= $y1 - 0.8} {set y [expr {$y + 1.6}]} {
            square via4 $x $y 0.59
        }
    }
}

proc label_pin {name layer x0 y0 x1 y1 index class use} {
    rect $layer $x0 $y0 $x1 $y1
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

proc label_net {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# Drop a trunk straight to the bottom edge
# It keeps the trunk's own width inside the block and widens below it.
proc drop {name box neck} {
    global channel
    lassign $box x0 y0 x1 y1
    need_clear allm3,mimcap [expr {$x0 - 0.3}] $channel [expr {$x1 + 0.3}] [expr {$y0 - 0.01}] "$name drop"
    rect metal3 $x0 $neck $x1 [expr {$y0 + 0.2}]
    rect metal3 [expr {($x0 + $x1) / 2.0 - 1.0}] 0 [expr {($x0 + $x1) / 2.0 + 1.0}] $neck
}

# XO and XI
puts "xosc_top: XI and XO"
set neck [expr {$channel - 1.0}]
drop XO $port(xcore,XO) $neck
drop XI $port(xcore,XI) $neck
lassign [centre $port(xcore,XO)] xoX
lassign [centre $port(xcore,XI)] xiX
label_pin XI metal3 [expr {$xiX - 1.0}] 0 [expr {$xiX + 1.0}] 1.0 1 input analog
label_pin XO metal3 [expr {$xoX - 1.0}] 0 [expr {$xoX + 1.0}] 1.0 2 output analog

# Feed the regulator and comparator up one column left of their XI trunks
lassign $port(xreg,XI) rx0 ry0 rx1 ry1
lassign $port(xcmp,XI) cx0 cy0 cx1 cy1
if {abs($rx1 - $cx1) > 0.001} { error "the XI trunks of the regulator and comparator are not in line" }
set columnX0 [expr {$rx1 - 2.2}]
set busY0 2.0
set busY1 4.0
need_clear allm3,mimcap [expr {$columnX0 - 0.3}] $busY1 [expr {$rx1 + 0.3}] [expr {$cy0 - 0.01}] "XI column"
need_clear allm3,mimcap [expr {$columnX0 - 0.3}] [expr {$cy1 + 0.01}] [expr {$rx1 + 0.3}] [expr {$ry0 - 0.01}] "XI column"
rect metal3 [expr {$xiX - 1.0}] $busY0 $rx1 $busY1
rect metal3 $columnX0 $busY0 $rx1 $ry1

# Power straps
# VDD and VSS run in metal5 across the top, VDD at the regulator's VDD trunk and VSS below it.
# Two metal4 spines at the right edge carry them down to the comparator and the clock row.
puts "xosc_top: power"
lassign $port(xreg,VDD) x0 y0 x1 y1
set regVddX [expr {($x0 + $x1) / 2.0}]
set vddY [landing $regVddX [expr {$y1 - 0.9}] [expr {$y1 - 30.0}] "regulator VDD" 1]
set vssY [expr {$vddY - 6.0}]
lassign [centre $port(xcore,VDD)] coreVddX
set strapX0 [expr {min($coreVddX, $screenX - 2.5) - 2.0}]
run5 $vddY $strapX0 $width "VDD strap" 4.0
run5 $vssY $strapX0 $width "VSS strap" 4.0
stack $regVddX $vddY

# Bring a trunk's top end up to a strap in metal4
proc lift {box strapY what} {
    lassign $box x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set y [landing $x [expr {$y1 - 0.3}] [expr {$y0 + 0.9}] $what]
    rise4 $x [expr {$y - 0.85}] $strapY $what 1.0
    via3 $x $y
    via3 $x [expr {$y - 0.6}]
    via4 $x $strapY
}
lift $port(xcore,VDD) $vddY "core VDD"
lift $port(xcore,VSS) $vssY "core VSS"

# The regulator's VSS trunk ends under its capacitor straps, so it climbs in metal5
lassign $port(xreg,VSS) x0 y0 x1 y1
set regVssX [expr {($x0 + $x1) / 2.0}]
set y [landing $regVssX [expr {$y1 - 0.9}] [expr {$y0 + 0.9}] "regulator VSS" 1]
stack $regVssX $y
rise5 $regVssX $y $vssY "regulator VSS" 1.6 2.1

# Lift the screen row's rails
rise4 $vgndX $screenY $vssY "screen VGND" 1.0
via4 $vgndX $vssY
rise4 $vpwrX [expr {$screenY + $rowHeight}] $vddY "screen VPWR" 1.0
via4 $vpwrX $vddY

# Comparator and clock row supplies
lassign $port(xcmp,VSS) x0 y0 x1 y1
set cmpVssX [expr {($x0 + $x1) / 2.0}]
set vssBranchY [landing $cmpVssX [expr {max($y0 + 0.9, $clockY + $rowHeight + 4.0)}] [expr {$y1 - 0.9}] "comparator VSS" 1]
lassign $port(xcmp,VDD) x0 y0 x1 y1
set cmpVddX [expr {($x0 + $x1) / 2.0}]
set vddBranchY [landing $cmpVddX [expr {max($y0 + 0.9, $vssBranchY + 6.0)}] [expr {$y1 - 0.9}] "comparator VDD" 1]
set vddSpineX [expr {$width - $margin - 1.5}]
set vssSpineX [expr {$vddSpineX - 5.0}]
stack $cmpVssX $vssBranchY
stack $cmpVddX $vddBranchY
run5 $vssBranchY $cmpVssX [expr {$vssSpineX + 1.5}] "comparator VSS branch" 4.0
run5 $vddBranchY $cmpVddX [expr {$vddSpineX + 1.5}] "comparator VDD branch" 4.0
foreach {spineX low high} [list $vssSpineX $vssBranchY $vssY $vddSpineX $vddBranchY $vddY] {
    rise4 $spineX [expr {$low - 2.0}] [expr {$high + 2.0}] "power spine" 3.0
    via4_array [expr {$spineX - 1.5}] [expr {$low - 2.0}] [expr {$spineX + 1.5}] [expr {$low + 2.0}]
    via4_array [expr {$spineX - 1.5}] [expr {$high - 2.0}] [expr {$spineX + 1.5}] [expr {$high + 2.0}]
}
set clockVgndX [expr {$clockRight + 1.0}]
set clockVpwrX [expr {$clockRight + 2.5}]
hwire metal1 $clockY $clockX [expr {$clockVgndX + 0.2}] 0.48
hwire metal1 [expr {$clockY + $rowHeight}] $clockX [expr {$clockVpwrX + 0.2}] 0.48
riser $clockVgndX $clockY
riser $clockVpwrX [expr {$clockY + $rowHeight}]
rise4 $clockVgndX $clockY $vssBranchY "clock VGND" 1.0
via4 $clockVgndX $vssBranchY
rise4 $clockVpwrX [expr {$clockY + $rowHeight}] $vddBranchY "clock VPWR" 1.0
via4 $clockVpwrX $vddBranchY
label_pin VDD metal5 [expr {$width - 4.0}] [expr {$vddY - 2.0}] $width [expr {$vddY + 2.0}] 6 inout power
label_pin VSS metal5 [expr {$width - 4.0}] [expr {$vssY - 2.0}] $width [expr {$vssY + 2.0}] 7 inout ground

# ICORE from the regulator to the core
puts "xosc_top: block nets"
lassign [centre $port(xreg,ICORE)] regIcoreX icoreY
lassign $port(xcore,ICORE) x0 y0 x1 y1
set coreIcoreX [expr {($x0 + $x1) / 2.0}]
set y [landing $coreIcoreX [expr {min($y1 - 0.3, $icoreY)}] [expr {$y0 + 0.3}] "core ICORE"]
rise4 $coreIcoreX $y $icoreY "core ICORE"
via3 $coreIcoreX $y
via4 $coreIcoreX $icoreY
need_clear allm4 [expr {$regIcoreX - 0.9}] [expr {$icoreY - 0.9}] [expr {$regIcoreX + 0.9}] [expr {$icoreY + 0.9}] "regulator ICORE"
run5 $icoreY $coreIcoreX $regIcoreX "ICORE"
stack $regIcoreX $icoreY
label_net icore metal5 [expr {($coreIcoreX + $regIcoreX) / 2.0}] $icoreY

# ENABLE from the regulator down to the comparator
lassign $port(xreg,ENABLE) x0 y0 x1 y1
set regEnableX [expr {($x0 + $x1) / 2.0}]
set top [landing $regEnableX [expr {$y0 + 0.3}] [expr {$y1 - 0.3}] "regulator ENABLE"]
lassign $port(xcmp,ENABLE) x0 y0 x1 y1
set cmpEnableX [expr {($x0 + $x1) / 2.0}]
set bottom [landing $cmpEnableX [expr {$y1 - 0.3}] [expr {$y0 + 0.3}] "comparator ENABLE"]
set tierY [expr {$cmpTop + $tier / 2.0}]
rise4 $regEnableX $top $tierY "ENABLE"
run4 $tierY $regEnableX $cmpEnableX "ENABLE"
rise4 $cmpEnableX $tierY $bottom "ENABLE"
via3 $regEnableX $top
via3 $cmpEnableX $bottom
label_net enable metal4 [expr {($regEnableX + $cmpEnableX) / 2.0}] $tierY

# IBIAS to the right edge
lassign $port(xreg,IBIAS) x0 y0 x1 y1
set ibiasX [expr {($x0 + $x1) / 2.0}]
set ibiasY [landing $ibiasX [expr {($y0 + $y1) / 2.0}] [expr {$y0 + 0.9}] "IBIAS" 1]
stack $ibiasX $ibiasY
run5 $ibiasY $ibiasX $width "IBIAS"
label_pin IBIAS metal5 [expr {$width - 2.0}] [expr {$ibiasY - 0.8}] $width [expr {$ibiasY + 0.8}] 4 input analog

# Screen buffers
# screen_b and screen_i climb out of the core on the metal3 columns above their trunks, which
# hold no other metal3.
puts "xosc_top: screen buffers"
lassign $port(xscreen1,A) screenAX screenAY
lassign $port(xscreen1,Y) bufferYX bufferYY
lassign $port(xscreen2,A) secondAX secondAY
lassign $port(xscreen2,Y) secondYX secondYY
mcon $bufferYX $bufferYY
mcon $secondAX $secondAY
rect metal1 [expr {$bufferYX - 0.115}] [expr {min($bufferYY, $secondAY) - 0.145}] \
    [expr {$bufferYX + 0.115}] [expr {max($bufferYY, $secondAY) + 0.145}]
hwire metal1 $secondAY $bufferYX $secondAX 0.29
set strapX [expr {($bufferYX + $secondAX) / 2.0}]
via1 $strapX $secondAY
label_net screen_b metal1 $strapX $secondAY

lassign $port(xcore,SCREEN_B) x0 y0 x1 y1
set columnX [expr {($x0 + $x1) / 2.0}]
set belowY [expr {$screenY - 1.0}]
need_clear allm3,mimcap [expr {$x0 - 0.3}] [expr {$y1 + 0.01}] [expr {$x1 + 0.3}] $coreTop "screen_b column"
vwire metal3 $columnX $y1 [expr {$belowY + 0.2}]
hwire metal3 $belowY $columnX $strapX
via2 $strapX $belowY
vwire metal2 $strapX $belowY $secondAY 0.32

mcon $secondYX $secondYY
via1 $secondYX $secondYY
lassign $port(xcore,SCREEN) x0 y0 x1 y1
set columnX [expr {($x0 + $x1) / 2.0}]
set aboveY [expr {$screenY + $rowHeight + 1.0}]
need_clear allm3,mimcap [expr {$x0 - 0.3}] [expr {$y1 + 0.01}] [expr {$x1 + 0.3}] $coreTop "screen_i column"
vwire metal3 $columnX $y1 [expr {$aboveY + 0.2}]
hwire metal3 $aboveY $columnX $secondYX
via2 $secondYX $aboveY
vwire metal2 $secondYX $secondYY $aboveY 0.32
label_net screen_i metal3 [expr {($columnX + $secondYX) / 2.0}] $aboveY

# SCREEN from the top edge to the first buffer and the pull-down's drain
mcon $screenAX $screenAY
via1 $screenAX $screenAY
set screenPinY [expr {$screenY + $rowHeight + 2.0}]
set screenPinX [expr {($screenAX + $drainX) / 2.0 + 2.0}]
vwire metal2 $screenAX $screenAY $screenPinY 0.32
vwire metal2 $drainX [expr {$pullY + 0.9}] $screenPinY 0.32
hwire metal2 $screenPinY $screenAX $drainX 0.32
via2 $screenPinX $screenPinY
via3 $screenPinX $screenPinY
square metal3 $screenPinX $screenPinY 0.25
rise4 $screenPinX $screenPinY $height "SCREEN" 1.0
label_pin SCREEN metal4 [expr {$screenPinX - 0.5}] [expr {$height - 1.0}] [expr {$screenPinX + 0.5}] $height 3 input signal

# Clock drivers
puts "xosc_top: clock drivers"
lassign $port(xclk1,A) driveAX driveAY
lassign $port(xclk1,Y) driveYX driveYY
lassign $port(xclk2,A) finalAX finalAY
lassign $port(xclk2,Y) finalYX finalYY
mcon $driveYX $driveYY
mcon $finalAX $finalAY
rect metal1 [expr {$driveYX - 0.115}] [expr {min($driveYY, $finalAY) - 0.145}] \
    [expr {$driveYX + 0.115}] [expr {max($driveYY, $finalAY) + 0.145}]
hwire metal1 $finalAY $driveYX $finalAX 0.29
label_net clk_n metal1 [expr {($driveYX + $finalAX) / 2.0}] $finalAY

# Take the comparator's output over its bus in metal4
lassign $port(xcmp,OUT) x0 y0 x1 y1
set outX [expr {($x0 + $x1) / 2.0}]
set outY [landing $outX [expr {$y0 + 0.3}] [expr {$y1 - 0.3}] "comparator OUT"]
set dropY [expr {$clockY + $rowHeight + 1.0}]
run4 $outY $outX $driveAX "cmp_out"
rise4 $driveAX $dropY $outY "cmp_out"
via3 $outX $outY
via3 $driveAX $dropY
via2 $driveAX $dropY
square metal3 $driveAX $dropY 0.25
mcon $driveAX $driveAY
via1 $driveAX $driveAY
vwire metal2 $driveAX $driveAY $dropY 0.32
label_net cmp_out metal4 [expr {($outX + $driveAX) / 2.0}] $outY

# CLK to the right edge
mcon $finalYX $finalYY
via1 $finalYX $finalYY
set turnX [expr {$clockRight + 4.0}]
hwire metal2 $finalYY $finalYX $turnX 0.4
via2 $turnX $finalYY
hwire metal3 $finalYY $turnX $width 1.0
label_pin CLK metal3 [expr {$width - 2.0}] [expr {$finalYY - 0.5}] $width [expr {$finalYY + 0.5}] 5 output clock

# Write and check
# The views are written before the full-rule check, because after it Magic writes the
# resistor cells without their RPM implant.
puts "xosc_top: writing"
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
set children [lsearch -all -inline [cellname list children xosc_top] sky130_fd_pr__*]
writeall force xosc_top {*}$children
gds write xosc_top.gds
puts "xosc_top: wrote build/layout/xosc_top.gds"
lef write ../lef/xosc_top.lef -hide
puts "xosc_top: wrote build/lef/xosc_top.lef"
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "xosc_top: $width x $height um"
puts "xosc_top: magic DRC errors $errors"
if {$errors > 0} { error "xosc_top has $errors drc errors" }
quit -noprompt
