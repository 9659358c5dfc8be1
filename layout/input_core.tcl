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
# Each pair device is two units of four 31.25/1 um fingers, each unit in its own n-well island
# whose guard ring ties it to inp (A, M1) or inn (B, M2), in the order ABBA. A vdd dummy closes each
# end of the row. The drains are the two inner shared strips of each unit, so that the drain
# junctions on o1 and m are as small as in one diffusion. Four-finger units share a source strip
# as well, which cuts the source junction on s by a fifth against two-finger units. That junction
# is forward biased into its well at the bottom of the input range, and when hot its current sets
# the follower's error there.

set pitch 9.46
set order {A B B A}
set span [expr {1.5 * $pitch + [ring 4 1] + 0.11}]
set pairpad [pad 31.25]
set y_vg $pairpad
set y_s 10.0
set y_o1 3.0
set y_m -4.0
set y_inp -18.2
set y_inn -19.4

for {set i 0} {$i < 4} {incr i} {
    set x [expr {($i - 1.5) * $pitch}]
    set unit [lindex $order $i]
    place sg13_lv_pmos pair$i $x 0 w 31.25 l 1 nf 4 guard 1 viagl 100
    for {set k 0} {$k < 4} {incr k} {via v2 [expr {$x + [gate 4 1 $k]}] $y_vg}
    foreach k {0 2 4} {via v2 [expr {$x + [strip 4 1 $k]}] $y_s}
    if {$unit eq "A"} {set y_drain $y_o1} else {set y_drain $y_m}
    foreach k {1 3} {via v2 [expr {$x + [strip 4 1 $k]}] $y_drain}

    # well tie: a metal2 stub from the ring's left side down to its own well bus
    set xw [expr {$x - [ring 4 1]}]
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

# pair row dummies, every terminal and the well on vdd, 2 um from the end units as the units are
# from each other
set dummy_x [expr {1.5 * $pitch + [ring 4 1] + 0.46 + 2.0 + [ring 1 1] + 0.46}]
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
# each end. Each unit's drain is its middle strip, its outer strips are sources on vss. The gate
# bus, M3's drains and M2's drain bus in the pair row form node m, and M4's drains form d4.

set y_mirror -33.0
set mpitch 7.0
set mspan 14.0
set mirrorpad [expr {$y_mirror + [pad 20]}]
set y_mm [expr {$y_mirror + 5.0}]
set y_d4 [expr {$y_mirror + 1.0}]
set y_msource [expr {$y_mirror - 3.0}]
set y_mring [expr {$y_mirror - 6.0}]
set morder {A B B A}
for {set i 0} {$i < 4} {incr i} {
    set x [expr {($i - 1.5) * $mpitch}]
    place sg13_lv_nmos mirror$i $x $y_mirror w 20 l 2 nf 2 guard 1
    foreach k {0 1} {via v2 [expr {$x + [gate 2 2 $k]}] $mirrorpad}
    foreach k {0 2} {via v2 [expr {$x + [strip 2 2 $k]}] $y_msource}
    if {[lindex $morder $i] eq "A"} {via v2 $x $y_mm} else {via v2 $x $y_d4}
}
bus $mirrorpad -$mspan $mspan 0.4
foreach y [list $y_mm $y_d4] {bus $y -$mspan $mspan}

set mdummy_x [expr {2.5 * $mpitch}]
bus $y_msource [expr {-$mdummy_x - 1.5}] [expr {$mdummy_x + 1.5}]
foreach side {-1 1} {
    set x [expr {$side * $mdummy_x}]
    place sg13_lv_nmos mirrordummy$side $x $y_mirror w 20 l 2 nf 1 guard 1 viagl 100
    set xw [expr {$x - [ring 1 2]}]
    rect m3 [expr {$xw - 0.25}] [expr {$y_mirror - [pad 20] - 0.25}] [expr {$x + 1.5}] [expr {$y_msource + 0.3}]
    foreach k {0 1} {via v2 [expr {$x + [strip 1 2 $k]}] $y_msource}
    via v2 $x [expr {$y_mirror - [pad 20]}]
    via v2 $xw $y_mring
}

# m between the pair and mirror rows
strap -13.0 [list $y_m $mirrorpad $y_mm]

# Cascode array
# MC4 is four units of eight 20/4 um fingers, two by two below the mirror. Each unit's outer strips
# are sources, so o1 takes only the inner, shared drain strips. Each row has its own vc, o1 and d4
# buses, and a Metal4 strap joins each net down the rows.

set cpitch 38.2
set y_cascode {-56.5 -80.0}
set cspan [expr {$cpitch / 2.0 + [strip 8 4 8] + 0.4}]
set y_vc {}
set y_co1 {}
set y_cd4 {}
foreach y $y_cascode {
    set ygate [expr {$y + [pad 20]}]
    set yo1 [expr {$y + 3.0}]
    set yd4 [expr {$y - 3.0}]
    foreach side {-1 1} {
        set x [expr {$side * $cpitch / 2.0}]
        place sg13_lv_nmos cascode[llength $y_vc]$side $x $y w 20 l 4 nf 8 guard 1
        for {set k 0} {$k < 8} {incr k} {via v2 [expr {$x + [gate 8 4 $k]}] $ygate}
        for {set k 0} {$k <= 8} {incr k} {
            if {$k % 2} {via v2 [expr {$x + [strip 8 4 $k]}] $yo1} else {via v2 [expr {$x + [strip 8 4 $k]}] $yd4}
        }
    }
    bus $ygate -$cspan $cspan 0.4
    foreach yb [list $yo1 $yd4] {bus $yb -$cspan $cspan}
    lappend y_vc $ygate
    lappend y_co1 $yo1
    lappend y_cd4 $yd4
}
strap 13.0 [concat $y_o1 $y_co1]
strap -5.0 [concat $y_d4 $y_cd4]
strap 0 $y_vc

# Pull-down
# MSD sits beside the tail, its drain on the tail's s bus through Metal4 and its source tied by
# Metal1 to its own ring, which Metal1 joins to the core's guard ring.

set x_sd 12.0
set y_sd 38.0
set ring_top 41.0
place sg13_lv_nmos pulldown $x_sd $y_sd w 1 l 0.13 nf 1 guard 1
set x_sd_drain [expr {$x_sd + 0.255}]
rect m1 [expr {$x_sd - 0.845}] [expr {$y_sd - 0.2}] [expr {$x_sd - 0.255}] [expr {$y_sd + 0.2}]
rect m1 [expr {$x_sd - 0.3}] [expr {$y_sd + 1.05}] [expr {$x_sd + 0.3}] $ring_top

# The generator's Metal2 gate pads on a 1 um finger are under the Metal2 area rule, so widen them
foreach side {-1 1} {
    set y [expr {$y_sd + $side * 0.735}]
    rect m2 [expr {$x_sd - 0.3}] [expr {$y - 0.15}] [expr {$x_sd + 0.3}] [expr {$y + 0.15}]
}
# drain to s, gate to the pd label
via v2 $x_sd_drain $y_sd
rect m3 [expr {$x_sd_drain - 0.2}] [expr {$y_sd - 0.2}] [expr {$x_sd_drain + 0.2}] [expr {$y_sd + 0.2}]
bus $y_tail_s $pitch [expr {$x_sd_drain + 0.3}]
strap $x_sd_drain [list $y_tail_s $y_sd]
set y_pd [expr {$y_sd + [pad 1]}]
via v2 $x_sd $y_pd
rect m3 [expr {$x_sd - 0.2}] [expr {$y_pd - 0.15}] [expr {$x_sd + 3.0}] [expr {$y_pd + 0.15}]

# Substrate guard ring around the core, on vss
set ring_x 40.0
set ring_bottom -95.0
box values -$ring_x $ring_bottom $ring_x $ring_top
sg13g2::subconn_guard_draw

# vss bus along the bottom, tied by metal to the ring and to the mirror's sources and dummies,
# since a path through the substrate alone is no connection
set y_vss [expr {$ring_bottom + 1.4}]
set x_tie [expr {$ring_x - 0.33}]
bus $y_vss [expr {-$x_tie - 0.25}] [expr {$x_tie + 0.25}]
foreach x [list -$x_tie $x_tie] {
    rect m1 [expr {$x - 0.25}] [expr {$y_vss - 0.25}] [expr {$x + 0.25}] [expr {$y_vss + 0.25}]
    rect m2 [expr {$x - 0.25}] [expr {$y_vss - 0.25}] [expr {$x + 0.25}] [expr {$y_vss + 0.25}]
    via v1 $x $y_vss
    via v2 $x $y_vss
}
foreach side {-1 1} {strap [expr {$side * $mdummy_x}] [list $y_mring $y_vss]}

# Ports, labelled on metal in the top cell
set ports [list \
    vdd m3 [list -20.0 $y_vdd] \
    vss m3 [list 0 $y_vss] \
    inp m3 [list 0 $y_inp] \
    inn m3 [list 0 $y_inn] \
    vg m3 [list 0 $y_vg] \
    vbp m3 [list 0 $tailpad] \
    o1 m3 [list 0 $y_o1] \
    vc m3 [list 0 [lindex $y_vc 0]] \
    pd m3 [list [expr {$x_sd + 2.5}] $y_pd] \
]
set index 1
foreach {name layer point} $ports {
    lassign $point x y
    box values $x $y $x $y
    label $name c $layer
    port make $index
    incr index
}

# Inner nets that the benches probe, labelled but no ports
foreach {name y} [list s $y_s m $y_m d4 $y_d4] {
    box values 0 $y 0 $y
    label $name c m3
}

gds write input_core.gds
quit -noprompt
