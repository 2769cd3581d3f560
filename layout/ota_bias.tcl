# ota_bias in batch Magic, from the kit's device generators

# device sizes (um)
set unit_w 4
set unit_l 1
set sink_w 7
set sink_l 4
set pcas_w 16
set pcas_l 1
set pcas_fingers 4

# Resistor segment length and count. The length that Magic extracts from a serpentine is
# not their product, so these were found by extraction: 459.96, 369.99 and 33.99 um, the
# lengths written in the schematic.
set rcasp {22.995 20}
set rshift {23.175 16}
set rcas {9.44 4}
set mim_size 12

# finger order, left to right (DL and DR are end dummies)
set unit_order {DL A A B B B B A A A A B B A A B B A A B DR}
set pmos_order {DL B A A A A DR}

set gds_out build/layout/ota_bias.gds

# nets of each finger kind: gate, drain, source (a dummy lists its gate only)
set unit_nets {A {vbn ref_drain vss} B {vbn copy_drain vss} DL {vss} DR {copy_drain}}
set ref_cascode_nets {A {ibias vbn ref_drain}}
set copy_cascode_nets {B {ibias pcas_out copy_drain}}
set sink_nets {N {vbn vcasp vss}}
set pmos_nets {B {vbp vbp vdd} A {vbp_units pdrain vdd} DL {vbp} DR {vdd}}
set pcas_nets {P {vcasp pcas_out pdrain}}

# routing
set stub_w 0.6
set bar_h 0.6
set bar_gap 0.4
set bar_space 0.4
set track_h 0.6
set track_pitch 1.0

# shared helpers
source layout/common.tcl
source layout/rows.tcl

# An end dummy's gate pad joined in m1 to its outer diffusion, which is on the
# shared diffusion's net, so that LVS drops the dummy.
proc tie_end_dummies {row finger order nets y side} {
    global geometry
    set pitch [dict get $finger pitch]
    set half_l [expr {[dict get $finger l] / 2.0}]
    set edge [expr {($pitch + 0.29) / 2.0 - 0.03}]
    set inner [expr {$side * ([dict get $finger w] / 2.0 - 0.3)}]
    set outer [expr {$side * [dict get $finger pad_top]}]
    set last [expr {[llength $order] - 1}]
    foreach i [list 0 $last] dir {-1 1} {
        if {![is_dummy $nets [lindex $order $i]]} continue
        set fx [expr {[dict get $geometry $row first] + $i * $pitch}]
        set xs [lsort -real [list [expr {$fx + $dir * ($half_l - 0.1)}] [expr {$fx + $dir * $edge}]]]
        set ys [lsort -real [list $inner $outer]]
        rect m1 [lindex $xs 0] [expr {$y + [lindex $ys 0]}] [lindex $xs 1] [expr {$y + [lindex $ys 1]}]
    }
}

# Guard ring in a cell of its own, since the generator fixes the edited cell's bounding box.
proc ring_cell {name width height options} {
    load $name
    box values 0 0 0 0
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $options]
    return $name
}

proc place_cell {cell name x y} {
    setbox $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

# mcon and m1 on a 0.17 um li strip of a ring, with an m1 stub to a track at y_to
proc ring_contact {x y y_to} {
    rect mcon [expr {$x - 0.4}] [expr {$y - 0.085}] [expr {$x + 0.4}] [expr {$y + 0.085}]
    set ys [lsort -real [list [expr {$y - 0.115}] [expr {$y + 0.115}] $y_to]]
    rect m1 [expr {$x - 0.46}] [lindex $ys 0] [expr {$x + 0.46}] [lindex $ys end]
}

# Serpentine resistor with its ring: terminal pads sit at the two ends of the bottom edge.
proc make_resistor {l nx} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l $l nx $nx snake 1 guard 1]
    load $cell
    lassign [bbox_um xpc] px0 py0 px1 py1
    return [dict create cell $cell terminals [list [expr {$px0 + 0.175}] [expr {$px1 - 0.175}]] \
        pad [list $py0 $py1] ring [bbox_um locali]]
}

# mcon column and m1 over a terminal pad, and an m1 stub on to y_to
proc terminal_contact {x y0 y1 y_to} {
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.1}] [expr {$x + 0.085}] [expr {$y1 - 0.1}]
    set ys [lsort -real [list $y0 $y1 $y_to]]
    rect m1 [expr {$x - 0.175}] [lindex $ys 0] [expr {$x + 0.175}] [lindex $ys end]
}

# A track's label goes between its first two landings.
proc track_port {net} {
    global geometry spans
    lassign [dict get $geometry track $net] x0 y0 x1 y1
    set xs [lsort -real [dict get $spans $net]]
    label_port $net m2 $x0 $y0 $x1 $y1 [expr {([lindex $xs 1] + [lindex $xs 2]) / 2}]
}

proc track_of {net} {
    global tracks
    return [dict get $tracks $net]
}

# Extent that a track must cover, collected before the tracks are drawn.
proc reach {net x0 x1} {
    global spans
    dict lappend spans $net $x0 $x1
}

# Vertical m3 from an m2 shape to a track, with a via2 at each end.
proc drop {x shape net {width 0.8}} {
    lassign $shape sx0 sy0 sx1 sy1
    lassign [track_of $net] ty0 ty1
    set x0 [expr {$x - $width / 2}]
    set x1 [expr {$x + $width / 2}]
    rect m3 $x0 [expr {min($sy0, $ty0)}] $x1 [expr {max($sy1, $ty1)}]
    via2 [expr {$x0 + 0.1}] [expr {$sy0 + 0.1}] [expr {$x1 - 0.1}] [expr {$sy1 - 0.1}]
    via2 [expr {$x0 + 0.1}] [expr {$ty0 + 0.1}] [expr {$x1 - 0.1}] [expr {$ty1 - 0.1}]
    reach $net [expr {$x0 - 0.05}] [expr {$x1 + 0.05}]
}

# Vertical m3 from y up to a track, with a via2 onto it.
proc riser {x y net} {
    lassign [track_of $net] ty0 ty1
    rect m3 [expr {$x - 0.4}] $y [expr {$x + 0.4}] $ty1
    via2 [expr {$x - 0.3}] [expr {$ty0 + 0.1}] [expr {$x + 0.3}] [expr {$ty1 - 0.1}]
    reach $net [expr {$x - 0.45}] [expr {$x + 0.45}]
}

# Via1 from a vertical m1 stub at x onto a track.
proc land {x net} {
    lassign [track_of $net] ty0 ty1
    via1 [expr {$x - 0.13}] [expr {$ty0 + 0.05}] [expr {$x + 0.13}] [expr {$ty1 - 0.05}]
    reach $net [expr {$x - 0.2}] [expr {$x + 0.2}]
}

# Vertical m3 between two m2 shapes.
proc strap {x lower upper {width 0.8}} {
    set x0 [expr {$x - $width / 2}]
    set x1 [expr {$x + $width / 2}]
    rect m3 $x0 [lindex $lower 1] $x1 [lindex $upper 3]
    foreach shape [list $lower $upper] {
        via2 [expr {$x0 + 0.1}] [expr {[lindex $shape 1] + 0.1}] [expr {$x1 - 0.1}] [expr {[lindex $shape 3] - 0.1}]
    }
}

# devices
set unit [make_finger nfet_01v8 $unit_w $unit_l]
set sink [make_finger nfet_01v8 $sink_w $sink_l]
set punit [make_finger pfet_01v8_lvt $unit_w $unit_l]
set pcas [make_finger pfet_01v8_lvt $pcas_w $pcas_l]
set pcas_order [lrepeat $pcas_fingers P]
set rcasp_cell [make_resistor {*}$rcasp]
set rshift_cell [make_resistor {*}$rshift]
set rcas_cell [make_resistor {*}$rcas]
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_size l $mim_size]

set geometry [dict create]
set spans [dict create]
load ota_bias

# nmos unit row at the origin, reference and copy interleaved
place_row unit $unit $unit_order $unit_nets 0 0 \
    {{vss -0.45 -0.2} {ref_drain -0.125 0.125} {copy_drain 0.2 0.45}} {vbn} {}
tie_end_dummies unit $unit $unit_order $unit_nets 0 -1

# nmos cascodes above, reference on the left and copy on the right
set pitch [dict get $unit pitch]
set ref_units [llength [lsearch -all $unit_order A]]
set copy_units [llength [lsearch -all $unit_order B]]
set cascode_y [expr {2 * ([dict get $unit pad_top] + $bar_gap + $bar_h) + 1.0}]
set group_gap 1.5
set group_left [expr {-(($ref_units + $copy_units) * $pitch + $group_gap) / 2}]
set ref_x [expr {$group_left + $ref_units * $pitch / 2}]
set copy_x [expr {$group_left + $ref_units * $pitch + $group_gap + $copy_units * $pitch / 2}]
place_row ref_cascode $unit [lrepeat $ref_units A] $ref_cascode_nets $ref_x $cascode_y \
    {{ref_drain -0.45 -0.05} {vbn 0.05 0.45}} {} {ibias}
place_row copy_cascode $unit [lrepeat $copy_units B] $copy_cascode_nets $copy_x $cascode_y \
    {{copy_drain -0.45 -0.05} {pcas_out 0.05 0.45}} {} {ibias}

# cascode-gate sink at the right end of the cascode row
lassign [dict get $geometry copy_cascode strips] cx0 cx1
set sink_half [expr {[dict get $sink pitch] / 2.0 + 0.3}]
set sink_x [expr {$cx1 + 0.3 + 1.0 + $sink_half}]
place_row sink $sink {N} $sink_nets $sink_x $cascode_y \
    {{vss -0.45 -0.1} {vcasp 0.1 0.45}} {} {vbn}

# substrate ring round the nmos devices
lassign [rail_of unit vss] ux0 uy0 ux1 uy1
set ring_left [expr {$ux0 - 1.3}]
set ring_right [expr {$sink_x + $sink_half + 1.3}]
set ring_bottom [expr {-[dict get $unit pad_top] - 1.0}]
set ring_top [expr {$cascode_y + [dict get $sink pad_top] + 0.8}]
ring_cell nmos_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    {plus_diff_type psd plus_contact_type psc viagl 100 viagr 100}
load ota_bias
place_cell nmos_ring nmos_ring [expr {($ring_left + $ring_right) / 2}] [expr {($ring_bottom + $ring_top) / 2}]

# tracks of the channel above the ring, bottom first
set tracks [dict create]
set track_y [expr {$ring_top + 1.0}]
foreach net {vss ibias vbn vcasp pcas_out vbp} {
    dict set tracks $net [list $track_y [expr {$track_y + $track_h}]]
    set track_y [expr {$track_y + $track_pitch}]
}
set channel_top [expr {$track_y - $track_pitch + $track_h}]

# nmos wiring: sources onto the ring, drains up to the cascodes, gates to the channel
rect m2 [expr {$ring_left - 0.3}] $uy0 [expr {$ring_right + 0.3}] $uy1
lassign [rail_of sink vss] x0 sy0 x1 sy1
rect m2 $x1 $sy0 [expr {$ring_right + 0.3}] $sy1
foreach {rx y0 y1} [list $ring_left $uy0 $uy1 $ring_right $uy0 $uy1 $ring_right $sy0 $sy1] {
    via1 [expr {$rx - 0.13}] [expr {$y0 + 0.05}] [expr {$rx + 0.13}] [expr {$y1 - 0.05}]
}
lassign [bar_of unit top vbn] x0 vy0 x1 vy1
lassign [bar_of sink bottom vbn] sx0 svy0 sx1 svy1
rect m2 $x1 [expr {max($vy0, $svy0)}] $sx0 [expr {min($vy1, $svy1)}]
lassign [bar_of ref_cascode bottom ibias] x0 iy0 x1 iy1
lassign [bar_of copy_cascode bottom ibias] cx0 iy0 cx1 iy1
rect m2 $x1 $iy0 $cx0 $iy1

set vbn_x [expr {$ref_x - 4.0}]
strap [expr {$ref_x + 2.0}] [rail_of unit ref_drain] [rail_of ref_cascode ref_drain]
strap [expr {$copy_x - 2.0}] [rail_of unit copy_drain] [rail_of copy_cascode copy_drain]
strap $vbn_x [bar_of unit top vbn] [rail_of ref_cascode vbn]
drop $vbn_x [rail_of ref_cascode vbn] vbn
drop [expr {$ref_x - 1.0}] [bar_of ref_cascode bottom ibias] ibias
drop [expr {$copy_x + 2.0}] [rail_of copy_cascode pcas_out] pcas_out
drop $sink_x [rail_of sink vcasp] vcasp

# pmos units in a well at vdd, the diode at the left end
set pmos_low [expr {[dict get $punit pad_top] + $bar_gap + 2 * $bar_h + $bar_space}]
set pmos_y [expr {$channel_top + 0.6 + $pmos_low}]
set pmos_x [expr {$ring_left + 1.6 + [llength $pmos_order] * [dict get $punit pitch] / 2.0}]
place_row pmos $punit $pmos_order $pmos_nets $pmos_x $pmos_y \
    {{vbp -0.45 -0.2} {pdrain -0.125 0.125} {vdd 0.2 0.45}} {} {vbp_units vbp}
tie_end_dummies pmos $punit $pmos_order $pmos_nets $pmos_y 1

lassign [dict get $geometry pmos strips] px0 px1
set tap_y [well_and_tap pmos $punit $pmos_y]
set well_right [expr {$px1 + 1.8}]

# diode: its drain rail down to its gate bar at the left end
lassign [rail_of pmos vbp] x0 ry0 x1 ry1
lassign [bar_of pmos bottom vbp] bx0 by0 bx1 by1
rect m2 [expr {$px0 - 1.2}] $ry0 $x0 $ry1
rect m2 [expr {$px0 - 1.2}] $by0 $bx0 $by1
rect m2 [expr {$px0 - 1.2}] $by0 [expr {$px0 - 0.6}] $ry1
drop [expr {($px0 - 1.2 + $bx1) / 2}] [list [expr {$px0 - 1.2}] $by0 $bx1 $by1] vbp

# pmos cascode in its own well, tied to pdrain by its ring
set pcas_pad [dict get $pcas pad_top]
set pcas_hw [expr {$pcas_fingers * [dict get $pcas pitch] / 2.0 + 1.3}]
set pcas_hh [expr {$pcas_pad + $bar_gap + $bar_h + 0.6}]
ring_cell pcas_ring [expr {2 * $pcas_hw}] [expr {2 * $pcas_hh}] \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell viagl 100 viagr 100}
lassign [bbox_um nwell] wx0 wy0 wx1 wy1
load ota_bias
set pcas_x [expr {$well_right + 1.4 - $wx0}]
set pcas_y [expr {$channel_top + 0.6 - $wy0}]
place_cell pcas_ring pcas_ring $pcas_x $pcas_y
place_row pcas $pcas $pcas_order $pcas_nets $pcas_x $pcas_y \
    {{pdrain -0.45 -0.15} {pcas_out 0.0 0.45}} {} {vcasp}
set pcas_left [expr {$pcas_x - $pcas_hw}]
set pcas_right [expr {$pcas_x + $pcas_hw}]
lassign [rail_of pcas pdrain] x0 y0 x1 y1
rect m2 [expr {$pcas_left - 0.3}] $y0 [expr {$pcas_right + 0.3}] $y1
foreach rx [list $pcas_left $pcas_right] {
    via1 [expr {$rx - 0.13}] [expr {$y0 + 0.05}] [expr {$rx + 0.13}] [expr {$y1 - 0.05}]
}
lassign [rail_of pmos pdrain] x0 y0 x1 y1
rect m2 $x1 $y0 [expr {$pcas_left - 0.3}] $y1
drop [expr {$pcas_x - 1.2}] [bar_of pcas bottom vcasp] vcasp
drop [expr {$pcas_x + 1.2}] [rail_of pcas pcas_out] pcas_out

# cascode gate drop and level shift above the channel, terminals down
# (the resistor implant reaches 0.125 um beyond each ring)
set urpm 0.125
lassign [dict get $rcasp_cell ring] rx0 ry0 rx1 ry1
set rcasp_x [expr {$pcas_x + $wx1 + 1.5 + $urpm - $rx0}]
set rcasp_y [expr {$channel_top + 0.6 + $urpm - $ry0}]
place_cell [dict get $rcasp_cell cell] rcasp $rcasp_x $rcasp_y
set rcasp_right [expr {$rcasp_x + $rx1 + $urpm}]

lassign [dict get $rshift_cell ring] rx0 ry0 rx1 ry1
set rshift_x [expr {$rcasp_right + 1.0 + $urpm - $rx0}]
set rshift_y [expr {$channel_top + 0.6 + $urpm - $ry0}]
place_cell [dict get $rshift_cell cell] rshift $rshift_x $rshift_y

foreach res {rcasp rshift} nets {{vcasp vbp} {vbp pcas_out}} {
    set cell [set ${res}_cell]
    set x [set ${res}_x]
    set y [set ${res}_y]
    lassign [dict get $cell pad] y0 y1
    foreach tx [dict get $cell terminals] net $nets {
        terminal_contact [expr {$x + $tx}] [expr {$y + $y0}] [expr {$y + $y1}] [lindex [track_of $net] 0]
        land [expr {$x + $tx}] $net
    }
    set ring_y [expr {$y + [lindex [dict get $cell ring] 1] + 0.085}]
    ring_contact $x $ring_y [lindex [track_of vss] 0]
    land $x vss
}

# cascode bias resistor beside the nmos ring, turned over so that its terminals face the channel
lassign [dict get $rcas_cell ring] rx0 ry0 rx1 ry1
set rcas_x [expr {$ring_right + 0.17 + 1.5 + $urpm - $rx0}]
set rcas_y [expr {$ring_top + 0.085 + $ry0}]
place_cell [dict get $rcas_cell cell] rcas $rcas_x $rcas_y
# upsidedown flips about the bounding box, which the generator centres on the origin
upsidedown
lassign [dict get $rcas_cell pad] y0 y1
foreach tx [dict get $rcas_cell terminals] net {ibias vbn} {
    terminal_contact [expr {$rcas_x + $tx}] [expr {$rcas_y - $y1}] [expr {$rcas_y - $y0}] [lindex [track_of $net] 1]
    land [expr {$rcas_x + $tx}] $net
}
ring_contact $rcas_x [expr {$rcas_y - $ry0 - 0.085}] [lindex [track_of vss] 1]
land $rcas_x vss
set rcas_right [expr {$rcas_x + $rx1 + $urpm}]

# shift bypass beside it: bottom plate up to vbp, top plate up through met4 to pcas_out
load $mim
lassign [bbox_um metal3] mx0 my0 mx1 my1
load ota_bias
set mim_x [expr {$rcas_right + 1.5 - $mx0}]
set mim_y [expr {$ring_top - $my1}]
place_cell $mim mim $mim_x $mim_y
set plate_top [expr {$mim_y + $my1}]

# met3 of another net must stay 1.34 um from the capm, so the top plate's via3 sits above that
set top_x [expr {$mim_x - 4.5}]
set via3_y [expr {$plate_top + 1.3}]
rect m4 [expr {$top_x - 1.0}] [expr {$plate_top - 1.5}] [expr {$top_x + 1.0}] [expr {$via3_y + 0.65}]
via3 [expr {$top_x - 0.35}] $via3_y [expr {$top_x + 0.35}] [expr {$via3_y + 0.6}]
riser $top_x $via3_y pcas_out
set bottom_x [expr {$mim_x + 4.5}]
riser $bottom_x [expr {$plate_top - 0.5}] vbp

# substrate ring onto the vss track
set ring_tap_x [expr {$ring_left + 2.0}]
ring_contact $ring_tap_x $ring_top [lindex [track_of vss] 1]
land $ring_tap_x vss

# tracks
dict for {net xs} $spans {
    set xs [lsort -real $xs]
    lassign [track_of $net] y0 y1
    rect m2 [lindex $xs 0] $y0 [lindex $xs end] $y1
    dict set geometry track $net [list [lindex $xs 0] $y0 [lindex $xs end] $y1]
}

# ports, in the schematic's order
label_port vdd m1 [expr {$px0 - 1.3}] [expr {$tap_y - 0.4}] [expr {$px1 + 1.3}] [expr {$tap_y + 0.4}]
track_port vss
track_port ibias
track_port vbp
label_port vbp_units m2 {*}[bar_of pmos bottom vbp_units]

# write
select top cell
puts "ota_bias: [join [lmap v [box size] {expr {$v * 0.005}}] { x }] um"
puts "unit diffusions: [dict get $geometry unit diffusion_nets]"
puts "pmos diffusions: [dict get $geometry pmos diffusion_nets]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
