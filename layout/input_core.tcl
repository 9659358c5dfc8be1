# Input core of the follower, drawn with the kit's device generators into build/input_core.gds

# The generators name their cells with random suffixes, so fix the seed for repeatable output
random seed 1
units microns
drc off
snap internal
cd build
load input_core -silent
box values 0 0 0 0

# drawing helpers, all in um

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# horizontal metal3 bus of width 0.6 (0.4 where it lands on gate pads)
proc bus {y x1 x2 {width 0.6}} {
    set h [expr {$width / 2.0}]
    rect m3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# vertical metal4 strap with a via3 on every bus that it joins
proc strap {x ys} {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y $ys {via v3 $x $y}
}

# place a kit device so that its centre lands on (x, y)
proc place {device name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dy [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    box values 0 0 0 0
    move to $dx $dy
    select clear
}

# Geometry of the kit's MOS generator: source and drain strips lie at a pitch of l + 0.38 um, the
# gate contacts sit 0.22 um beyond the channel, and the ring's side lies 0.51 um out from the
# outer strip.
proc strip {nf l k} {expr {($k - $nf / 2.0) * ($l + 0.38)}}
proc gate {nf l k} {expr {($k - $nf / 2.0 + 0.5) * ($l + 0.38)}}
proc pad {w} {expr {$w / 2.0 + 0.22}}
proc ring {nf l} {expr {$nf / 2.0 * ($l + 0.38) + 0.51}}

# Pair row
# Each pair device is four units of two 31.25/1 um fingers, each unit in its own n-well island
# whose guard ring ties it to inp (A, M1) or inn (B, M2), in the order ABBA ABBA. A vdd dummy
# closes each end of the row. The two fingers share their drain, so that the drain junction that
# loads o1 and m (and M2's, whose well is out) is half of what two outer drains would give.

set pitch 6.7
set order {A B B A A B B A}
set span [expr {3.5 * $pitch + 2.0}]
set pairpad [pad 31.25]
set y_vg $pairpad
set y_s 10.0
set y_o1 3.0
set y_m -4.0
set y_inp -18.2
set y_inn -19.4

for {set i 0} {$i < 8} {incr i} {
    set x [expr {($i - 3.5) * $pitch}]
    set unit [lindex $order $i]
    place sg13_lv_pmos pair$i $x 0 w 31.25 l 1 nf 2 guard 1 viagl 100
    foreach k {0 1} {via v2 [expr {$x + [gate 2 1 $k]}] $y_vg}
    foreach k {0 2} {via v2 [expr {$x + [strip 2 1 $k]}] $y_s}
    if {$unit eq "A"} {via v2 $x $y_o1} else {via v2 $x $y_m}

    # well tie: a metal2 stub from the ring's left side down to its own well bus
    set xw [expr {$x - [ring 2 1]}]
    if {$unit eq "A"} {set yw $y_inp} else {set yw $y_inn}
    rect m2 [expr {$xw - 0.15}] [expr {$yw - 0.3}] [expr {$xw + 0.15}] -14.0
    via v2 $xw $yw
}

bus $y_vg -$span $span 0.4
foreach y [list $y_s $y_o1 $y_m $y_inp $y_inn] {bus $y -$span $span}

# Tail row
# MT is eight 16/1 um fingers in one diffusion, with a vdd dummy finger at each end.

set y_tail 29.0
set tailpad [expr {$y_tail + [pad 16]}]
set y_vdd [expr {$y_tail + 3.0}]
set y_tail_s [expr {$y_tail - 3.0}]
place sg13_lv_pmos tail 0 $y_tail w 16 l 1 nf 10 guard 1 viagl 100
for {set k 1} {$k <= 8} {incr k} {via v2 [gate 10 1 $k] $tailpad}
bus $tailpad [expr {[gate 10 1 1] - 0.4}] [expr {[gate 10 1 8] + 0.4}] 0.4
foreach k {0 1 3 5 7 9 10} {via v2 [strip 10 1 $k] $y_vdd}
foreach k {2 4 6 8} {via v2 [strip 10 1 $k] $y_tail_s}
bus $y_tail_s [expr {-$pitch - 0.4}] [expr {$pitch + 0.4}]
via v2 [expr {-[ring 10 1]}] $y_vdd

# dummy fingers: gate pads to vdd through metal4
foreach k {0 9} {
    set x [gate 10 1 $k]
    via v2 $x $tailpad
    bus $tailpad [expr {$x - 0.39}] [expr {$x + 0.39}] 0.4
    strap $x [list $tailpad $y_vdd]
}

# pair row dummies, every terminal and the well on vdd
set dummy_x [expr {4.5 * $pitch}]
foreach side {-1 1} {
    set x [expr {$side * $dummy_x}]
    place sg13_lv_pmos pairdummy$side $x 0 w 31.25 l 1 nf 1 guard 1 viagl 100
    set xw [expr {$x - [ring 1 1]}]
    foreach xv [list $xw [expr {$x + [strip 1 1 0]}] [expr {$x + [strip 1 1 1]}]] {via v2 $xv $y_s}
    bus $y_s [expr {$xw - 0.25}] [expr {$x + 0.9}]
    via v2 $x $y_vg
    bus $y_vg [expr {$x - 0.4}] [expr {$x + 0.4}] 0.4
    strap $x [list $y_s $y_vg $y_vdd]
}
bus $y_vdd [expr {-$dummy_x - 0.6}] [expr {$dummy_x + 0.6}]

# tail to pair sources
foreach x [list -$pitch 0 $pitch] {strap $x [list $y_s $y_tail_s]}

# Mirror row
# M3 (A, diode) and M4 (B) are two units each of two 20/2 um fingers, ABBA, with a vss dummy at
# each end. Each unit's drain is its middle strip. The gate bus, M3's drains and M2's drain bus in
# the pair row form node m.

set y_mirror -33.0
set mpitch 7.0
set mspan 14.0
set mirrorpad [expr {$y_mirror + [pad 20]}]
set y_mm [expr {$y_mirror + 5.0}]
set y_mo1 [expr {$y_mirror + 1.0}]
set y_r3 [expr {$y_mirror - 3.0}]
set y_r4 [expr {$y_mirror - 6.0}]
set morder {A B B A}
for {set i 0} {$i < 4} {incr i} {
    set x [expr {($i - 1.5) * $mpitch}]
    set unit [lindex $morder $i]
    place sg13_lv_nmos mirror$i $x $y_mirror w 20 l 2 nf 2 guard 1
    foreach k {0 1} {via v2 [expr {$x + [gate 2 2 $k]}] $mirrorpad}
    foreach k {0 2} {
        set source [expr {$x + [strip 2 2 $k]}]
        if {$unit eq "A"} {via v2 $source $y_r3} else {via v2 $source $y_r4}
    }
    if {$unit eq "A"} {via v2 $x $y_mm} else {via v2 $x $y_mo1}
}
bus $mirrorpad -$mspan $mspan 0.4
foreach y [list $y_mm $y_mo1 $y_r3 $y_r4] {bus $y -$mspan $mspan}

foreach side {-1 1} {
    set x [expr {$side * 2.5 * $mpitch}]
    place sg13_lv_nmos mirrordummy$side $x $y_mirror w 20 l 2 nf 1 guard 1 viagl 100
    set xw [expr {$x - [ring 1 2]}]
    rect m3 [expr {$xw - 0.25}] [expr {$y_mirror - [pad 20] - 0.25}] [expr {$x + 1.5}] [expr {$y_r3 + 0.3}]
    foreach k {0 1} {via v2 [expr {$x + [strip 1 2 $k]}] $y_r3}
    via v2 $x [expr {$y_mirror - [pad 20]}]
    via v2 $xw $y_r4
}

# m and o1 between the rows
strap -13.0 [list $y_m $mirrorpad $y_mm]
strap 13.0 [list $y_o1 $y_mo1]

# Resistor row
# R3 and R4 are each two 1 x 9.5 um rppd segments in series, placed ABBA between two vss dummies:
# columns 0 to 5 are dummy, R3, R4, R4, R3, dummy. Segment tops: R3 and R4 at r3 and r4, the
# others at vss; bottoms joined in pairs. The second pair of heads adds 70 ohm (1.4 %) to each
# resistor. Shorter segments would cancel it, but LVS holds the summed length to the schematic's
# 19 um within 1 %.

set y_res -52.0
set head [expr {9.5 / 2.0 + 0.28}]
set top [expr {$y_res + $head}]
set bottom [expr {$y_res - $head}]
set ringy [expr {9.5 / 2.0 + 0.99}]
proc column {k} {expr {($k - 2.5) * 1.48}}
place rppd resistors 0 $y_res w 1 l 9.5 nx 6 bar 0 guard 1 viagt 100 viagb 100

# Magic leaves EXTBlock out of its GDS for rppd, so we give it as a mask hint on the top cell: the
# six bodies with their heads (poly to 4.2 and 5.18 um from the centre) grown by 0.18 um
box values -4.38 [expr {$y_res - 5.36}] 4.38 [expr {$y_res + 5.36}]
units internal
property MASKHINTS_EXTBLOCK [box values]
units microns

foreach k {1 2} y [list $y_r3 $y_r4] {
    set x [column $k]
    via v2 $x $top
    rect m3 [expr {$x - 0.2}] [expr {$top - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    strap $x [list $top $y]
}

# segment tops and the dummies on vss, tied to the ring
foreach {first last} {0 0 3 5} {
    set x1 [expr {[column $first] - 0.4}]
    set x2 [expr {[column $last] + 0.4}]
    if {$last == 5} {set x2 [expr {$x2 + 0.4}]} else {set x1 [expr {$x1 - 0.4}]}
    rect m3 $x1 [expr {$top - 0.25}] $x2 [expr {$y_res + $ringy + 0.2}]
    for {set k $first} {$k <= $last} {incr k} {via v2 [column $k] $top}
}
via v2 [expr {[column 0] - 0.7}] [expr {$y_res + $ringy}]
via v2 [expr {[column 5] + 0.7}] [expr {$y_res + $ringy}]
foreach k {0 5} side {-1 1} {
    set x [column $k]
    rect m3 [expr {$x - 0.4 + min(0, $side) * 0.4}] [expr {$y_res - $ringy - 0.2}] \
        [expr {$x + 0.4 + max(0, $side) * 0.4}] [expr {$bottom + 0.25}]
    via v2 $x $bottom
    via v2 [expr {$x + $side * 0.7}] [expr {$y_res - $ringy}]
}

# series joints: R4's segments by metal2, R3's over them in metal3
rect m2 [column 2] [expr {$bottom - 0.1}] [column 3] [expr {$bottom + 0.1}]
foreach k {1 4} {via v2 [column $k] $bottom}
bus $bottom [expr {[column 1] - 0.2}] [expr {[column 4] + 0.2}] 0.4

# Substrate guard ring around the core, on vss
box values -33.5 -60.0 33.5 41.0
sg13g2::subconn_guard_draw

# vss bus under the resistor row, tied by metal to the ring, the resistor row and the mirror
# dummies, since a path through the substrate alone is no connection
set y_vss -58.6
bus $y_vss -33.42 33.42
foreach x {-33.17 33.17} {
    rect m1 [expr {$x - 0.25}] [expr {$y_vss - 0.25}] [expr {$x + 0.25}] [expr {$y_vss + 0.25}]
    rect m2 [expr {$x - 0.25}] [expr {$y_vss - 0.25}] [expr {$x + 0.25}] [expr {$y_vss + 0.25}]
    via v1 $x $y_vss
    via v2 $x $y_vss
}
foreach k {0 5} {rect m3 [expr {[column $k] - 0.4}] $y_vss [expr {[column $k] + 0.4}] $bottom}
foreach side {-1 1} {strap [expr {$side * 2.5 * $mpitch}] [list $y_r4 $y_vss]}

# Ports, labelled on metal in the top cell
set ports [list \
    vdd m3 [list -20.0 $y_vdd] \
    vss m3 [list 0 $y_vss] \
    inp m3 [list 0 $y_inp] \
    inn m3 [list 0 $y_inn] \
    vg m3 [list 0 $y_vg] \
    vbp m3 [list 0 $tailpad] \
    o1 m3 [list 0 $y_o1] \
]
set index 1
foreach {name layer point} $ports {
    lassign $point x y
    box values $x $y $x $y
    label $name c $layer
    port make $index
    incr index
}

gds write input_core.gds
quit -noprompt
