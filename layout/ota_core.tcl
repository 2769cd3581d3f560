# ota_core in batch Magic, from the kit's device generators

# device sizes (um)
set pair_w 25
set pair_l 1.5
set load_w 7.5
set load_l 4
set tail_w 4
set tail_l 1
set tail_units 30

# finger order, left to right (D is a dummy)
set pair_order {D A B B A A B B A D}
set load_order {D A B B A A B B A D}

set gds_out build/layout/ota_core.gds

# nets of each finger kind: gate, drain, source
set pair_nets {A {inp o1p tail} B {inn o1n tail} D {vdd}}
set load_nets {A {vcmfb o1p vss} B {vcmfb o1n vss} D {vss}}
set tail_nets {T {vbp tail vdd}}

# routing
set stub_w 0.6
set bar_h 0.6
set bar_gap 0.4
set bar_space 0.4

# shared helpers
source layout/common.tcl
source layout/rows.tcl

# fingers
set pair [make_finger pfet_01v8_lvt $pair_w $pair_l]
set load [make_finger nfet_01v8 $load_w $load_l]
set tail [make_finger pfet_01v8_lvt $tail_w $tail_l]
set tail_order [lrepeat $tail_units T]

set geometry [dict create]
load ota_core

# pair row at the origin, its ring (n-well on vdd) around it and its gate bars
place_row pair $pair $pair_order $pair_nets 0 0 \
    {{o1n -0.4 -0.16} {tail -0.12 0.12} {o1p 0.16 0.4}} {inp inn vdd} {inn inp}
lassign [dict get $geometry pair strips] pair_x0 pair_x1
set ring_hw [expr {$pair_x1 + 1.3}]
set ring_hh [expr {max([dict get $geometry pair top_extent], -[dict get $geometry pair bottom_extent]) + 0.6}]
set pair_well_top [expr {$ring_hh + 0.085 + 0.18}]

# tail row above, in its own n-well at vdd
set tail_y [expr {$pair_well_top + 1.8 + [dict get $tail pad_top] + 0.065}]
place_row tail $tail $tail_order $tail_nets 0 $tail_y \
    {{tail -0.45 -0.05} {vdd 0.05 0.45}} {} {vbp}

# load row below, its centroid under the pair's
set load_top [expr {[dict get $load pad_top] + $bar_gap + 2 * $bar_h + $bar_space}]
set load_y [expr {-$pair_well_top - 1.5 - $load_top}]
place_row load $load $load_order $load_nets 0 $load_y \
    {{o1n -0.47 -0.19} {vss -0.14 0.14} {o1p 0.19 0.47}} {vcmfb vss} {vcmfb}

# guard ring in its own cell, since the generator fixes the edited cell's bounding box
load pair_ring
box values 0 0 0 0
sky130::guard_ring [expr {2 * $ring_hw}] [expr {2 * $ring_hh}] [dict merge $sky130::ruleset \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell \
     viagl 100 viagr 100}]
load ota_core
box values 0 0 0 0
getcell pair_ring child 0 0
identify pair_ring

# dummies' gate bar out to both sides of the ring, which puts the well on vdd
lassign [bar_of pair top vdd] x0 y0 x1 y1
rect m2 [expr {-$ring_hw - 0.3}] $y0 [expr {$ring_hw + 0.3}] $y1
foreach rx [list [expr {-$ring_hw}] $ring_hw] {
    via1 [expr {$rx - 0.13}] [expr {$y0 + 0.05}] [expr {$rx + 0.13}] [expr {$y1 - 0.05}]
}

# drains down to the loads, o1p on the left and o1n on the right
set strap_x [expr {$ring_hw + 2.0}]
set strap_w 1.5
foreach {net sign} {o1p -1 o1n 1} {
    set sx [expr {$sign * $strap_x}]
    set sx0 [expr {$sx - $strap_w / 2}]
    set sx1 [expr {$sx + $strap_w / 2}]
    lassign [rail_of pair $net] x0 y0 x1 y1
    if {$sign < 0} {rect m2 $sx0 $y0 $x0 $y1} else {rect m2 $x1 $y0 $sx1 $y1}
    lassign [rail_of load $net] lx0 ly0 lx1 ly1
    rect m3 $sx0 $ly0 $sx1 $y1
    via2 [expr {$sx0 + 0.1}] [expr {$y0 + 0.1}] [expr {$sx1 - 0.1}] [expr {$y1 - 0.1}]
    via2 [expr {$sx0 + 0.1}] [expr {$ly0 + 0.1}] [expr {$sx1 - 0.1}] [expr {$ly1 - 0.1}]
    dict set geometry strap $net [list $sx0 $ly0 $sx1 $y1]
}

# tail node, one wide m3 strap from the tail row's rail to the pair's
lassign [rail_of pair tail] x0 py0 x1 py1
lassign [rail_of tail tail] x0 ty0 x1 ty1
rect m3 -2 $py0 2 $ty1
via2 -1.9 [expr {$py0 + 0.1}] 1.9 [expr {$py1 - 0.1}]
via2 -1.9 [expr {$ty0 + 0.1}] 1.9 [expr {$ty1 - 0.1}]

# pair dummies' gates up to the tail row's vdd rail
lassign [bar_of pair top vdd] bx0 by0 bx1 by1
lassign [rail_of tail vdd] x0 vy0 x1 vy1
foreach dx [list [expr {0.7 * $bx0}] [expr {0.7 * $bx1}]] {
    rect m3 [expr {$dx - 0.5}] $by0 [expr {$dx + 0.5}] $vy1
    via2 [expr {$dx - 0.4}] [expr {$by0 + 0.1}] [expr {$dx + 0.4}] [expr {$by1 - 0.1}]
    via2 [expr {$dx - 0.4}] [expr {$vy0 + 0.1}] [expr {$dx + 0.4}] [expr {$vy1 - 0.1}]
}

# tail well, its tap at vdd above the row, and end straps from the vdd rail
lassign [dict get $geometry tail strips] tx0 tx1
set tap_y [well_and_tap tail $tail $tail_y]

# substrate tap at vss below the loads, and end straps from the source rail and the dummies' gates
lassign [dict get $geometry load strips] lx0 lx1
set sub_y [expr {[dict get $geometry load bottom_extent] - 0.9}]
tap_strip [expr {$lx0 - 1.4}] [expr {$lx1 + 1.4}] $sub_y psd psc
lassign [rail_of load vss] x0 sy0 x1 sy1
lassign [bar_of load top vss] x0 gy0 x1 gy1
foreach {ex0 ex1} [list [expr {$lx0 - 1.2}] [expr {$lx0 - 0.6}] [expr {$lx1 + 0.6}] [expr {$lx1 + 1.2}]] {
    rect m2 $ex0 [expr {$sub_y - 0.45}] $ex1 $gy1
    via1 $ex0 [expr {$sub_y - 0.3}] $ex1 [expr {$sub_y + 0.3}]
}
rect m2 [expr {$lx0 - 1.2}] $sy0 [expr {$lx1 + 1.2}] $sy1
rect m2 [expr {$lx0 - 1.2}] $gy0 [expr {$lx1 + 1.2}] $gy1

# ports, in the schematic's order, and the tail node's name
label_port vdd m1 [expr {$tx0 - 1.3}] [expr {$tap_y - 0.4}] [expr {$tx1 + 1.3}] [expr {$tap_y + 0.4}]
label_port vss m1 [expr {$lx0 - 1.3}] [expr {$sub_y - 0.4}] [expr {$lx1 + 1.3}] [expr {$sub_y + 0.4}]
label_port inp m2 {*}[bar_of pair top inp]
label_port inn m2 {*}[bar_of pair top inn]
label_port o1p m3 {*}[dict get $geometry strap o1p]
label_port o1n m3 {*}[dict get $geometry strap o1n]
label_port vbp m2 {*}[bar_of tail bottom vbp]
label_port vcmfb m2 {*}[bar_of load top vcmfb]
setbox -0.05 [expr {($py1 + $ty0) / 2 - 0.05}] 0.05 [expr {($py1 + $ty0) / 2 + 0.05}]
label tail c m3

# write
select top cell
puts "ota_core: [join [lmap v [box size] {expr {$v * 0.005}}] { x }] um"
puts "pair diffusions: [dict get $geometry pair diffusion_nets]"
puts "load diffusions: [dict get $geometry load diffusion_nets]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
