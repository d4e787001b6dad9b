# xosc_cmp layout

# Load the drawing helpers
source [file join [file dirname [info script]] rows.tcl]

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
