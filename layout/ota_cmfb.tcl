# ota_cmfb in batch Magic, from the kit's device generators

# device sizes (um)
set pair_w 4
set pair_l 1
set tail_w 4
set tail_l 4
set diode_w 7.5
set diode_l 4
set unit_w 4
set unit_l 1
set load_w 3
set load_l 2
set finger_w 16.67
set finger_l 1.5
set cap_side 11.5
set shunt_side 18.4

# Resistor bars are drawn a little long, so that Magic extracts the schematic's l from each
# bent bar: 8 x 67.41 gives 536.03, 2 x 12.76 gives 21.49 and 2 x 12.00 gives 19.97.
# A bar on an odd 0.005 um step extracts about 0.17 um long (2 x 11.915 gives 19.975), so
# the bars stay on 0.01 um.
set sense_bar 67.41
set sense_bends 8
set diode_bar 12.76
set mirror_bar 12.00

# unit order in each row, one list for each diffusion (D is a dummy)
set pair_islands {{D} {A A B B B B A A A A B B B B A A} {D}}
set cascode_islands {{C C C C}}
set reference_islands {{D R R R R R R R R R R D}}
set tail_islands {{D T T T T T T T T T T D}}
set diode_islands {{D N N N N D}}
# five replica units end on a drain, so their dummies stand apart
set replica_islands {{D} {T T T T T} {D}}
set mirror_islands {{D} {S} {S} {M1} {M2} {M3} {R1} {R2} {M4} {M5} {M6} {D}}

# sense string segments, left to right
set string_order {P1 N1 P2 N2 N3 P3 N4 P4}

set gds_out build/layout/ota_cmfb.gds

# nets of each unit kind: gate, drain, source (a dummy has one net)
set pair_nets {A {sense diode_sense source} B {vocm diode_ref source} D {vss}}
set cascode_nets {C {vocm rep_gate rep_drain}}
set reference_nets {R {rep_gate rep_drain vss} D {vss}}
set tail_nets {T {rep_gate source vss} D {vss}}
set diode_nets {N {vcmfb vcmfb vss} D {vss}}
set replica_nets {T {vbp rep_tail vdd} D {vdd}}
set mirror_nets {D {vdd} S {diode_sense diode_sense vdd}
    R1 {diode_ref diode_ref s_xdr1} R2 {diode_ref diode_ref s_xdr2}
    M1 {diode_ref vcmfb s_xmm1} M2 {diode_ref vcmfb s_xmm2} M3 {diode_ref vcmfb s_xmm3}
    M4 {diode_ref vcmfb s_xmm4} M5 {diode_ref vcmfb s_xmm5} M6 {diode_ref vcmfb s_xmm6}}

# routing
set stub_w 0.6
set bar_h 0.6
set bar_gap 0.4
set bar_space 0.4
set island_gap 0.4
set strap_w 0.8
set strap_pitch 1.4

# shared helpers
source layout/common.tcl

proc place {cell x y name {orient ""}} {
    setbox $x $y $x $y
    if {$orient eq ""} {getcell $cell child 0 0} else {getcell $cell $orient child 0 0}
    identify $name
}

# Make one finger and read back where the generator put its diffusion and its gate pad.
# The pad is on one side only (side 1 above, -1 below), so the other side stays free for
# source strips that run straight out of the row.
proc make_finger {kind w l side} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf 1 m 1 \
        guard 0 topc [expr {$side > 0}] botc [expr {$side < 0}]]
    load $cell
    if {[string match nfet* $kind]} {
        set diff [bbox_um ndiff,ndiffc,nmos,nmoslvt]
    } else {
        set diff [bbox_um pdiff,pdiffc,pmos,pmoslvt]
    }
    lassign $diff dx0 dy0 dx1 dy1
    lassign [bbox_um metal1] mx0 my0 mx1 my1
    set center_y [expr {($dy0 + $dy1) / 2.0}]
    set pad [expr {$side > 0 ? $my1 - $center_y : $center_y - $my0}]
    # abutted fingers share the 0.29 um diffusion beyond each gate
    return [dict create cell $cell w $w l $l side $side width [expr {$dx1 - $dx0}] \
        pitch [expr {$dx1 - $dx0 - 0.29}] center_x [expr {($dx0 + $dx1) / 2.0}] \
        center_y $center_y pad $pad]
}

# Net of every diffusion in an island of abutted fingers. Neighbours of two kinds meet on
# the source, a run of one kind alternates drain and source from there, and an end dummy
# takes the net of the diffusion that it shares.
proc diffusion_nets {row order nets} {
    set n [llength $order]
    if {[lsort -unique $order] eq "D"} {
        return [lrepeat [expr {$n + 1}] [lindex [dict get $nets D] 0]]
    }
    for {set j 0} {$j <= $n} {incr j} {set side($j) ""}
    for {set i 1} {$i < $n} {incr i} {
        set left [lindex $order [expr {$i - 1}]]
        set right [lindex $order $i]
        if {$left ne "D" && $right ne "D" && $left ne $right} {set side($i) S}
    }
    set seeded 0
    for {set pass 0} {$pass <= 2 * $n + 2} {incr pass} {
        set changed 0
        for {set i 0} {$i < $n} {incr i} {
            if {[lindex $order $i] eq "D"} continue
            set j [expr {$i + 1}]
            if {$side($i) ne "" && $side($i) eq $side($j)} {
                error "$row row: finger $i has $side($i) on both sides"
            }
            foreach {a b} [list $i $j $j $i] {
                if {$side($a) ne "" && $side($b) eq ""} {
                    set side($b) [expr {$side($a) eq "S" ? "D" : "S"}]
                    set changed 1
                }
            }
        }
        if {$changed} continue
        set open -1
        for {set i 0} {$i < $n} {incr i} {
            if {[lindex $order $i] ne "D" && $side($i) eq ""} {set open $i; break}
        }
        if {$open < 0 || $seeded > $n} break
        set side($open) S
        incr seeded
    }
    set result {}
    for {set j 0} {$j <= $n} {incr j} {
        set net ""
        foreach i [list [expr {$j - 1}] $j] {
            if {$i < 0 || $i >= $n} continue
            set kind [lindex $order $i]
            if {$kind eq "D" || $side($j) eq ""} continue
            set found [lindex [dict get $nets $kind] [expr {$side($j) eq "D" ? 1 : 2}]]
            if {$net ne "" && $net ne $found} {
                error "$row row: diffusion $j is both $net and $found"
            }
            set net $found
        }
        lappend result $net
    }
    foreach {outer inner} [list 0 1 $n [expr {$n - 1}]] {
        if {[lindex $result $outer] eq ""} {
            lset result $outer [lindex $result $inner]
        }
    }
    foreach kind $order net $result {
        if {$kind eq "D" && $net ne [lindex [dict get $nets D] 0]} {
            error "$row row: a dummy shares diffusion $net"
        }
    }
    return $result
}

proc row_width {finger islands} {
    global island_gap
    set total [expr {([llength $islands] - 1) * $island_gap}]
    foreach island $islands {
        set total [expr {$total + [llength $island] * [dict get $finger pitch] + 0.29}]
    }
    return $total
}

# Place a row of islands of single fingers centred on (x, y). Diffusions on a net in drops
# run straight out of the row in m1, away from the gate pads, to drop_y; the others land on
# m2 rails over the fingers (fractions of the finger width). Gate bars in m2 are listed from
# the row outwards on the pad side, and a dummy's gate is hooked round the row's end to drop_y.
proc place_row {row finger islands nets x y rails bars drops drop_y} {
    global stub_w bar_h bar_gap bar_space island_gap geometry
    set pitch [dict get $finger pitch]
    set width [dict get $finger width]
    set w [dict get $finger w]
    set l [dict get $finger l]
    set pad [dict get $finger pad]
    set side [dict get $finger side]
    set stub [expr {min($stub_w, $pitch - 0.24)}]
    set total [row_width $finger $islands]
    set edge [expr {$x - $total / 2.0}]
    set fingers {}
    set strips {}
    set count 0
    foreach island $islands {
        set n [llength $island]
        for {set i 0} {$i < $n} {incr i} {
            set fx [expr {$edge + $width / 2.0 + $i * $pitch}]
            place [dict get $finger cell] [expr {$fx - [dict get $finger center_x]}] \
                [expr {$y - [dict get $finger center_y]}] ${row}_$count
            lappend fingers [list $fx [lindex $island $i]]
            incr count
        }
        # each diffusion with the gate nets of the fingers on its two sides
        set j 0
        foreach net [diffusion_nets $row $island $nets] {
            set gates {}
            foreach i [list [expr {$j - 1}] $j] direction {1 -1} {
                set kind [lindex $island $i]
                if {$i < 0 || $kind eq "" || $kind eq "D"} continue
                lappend gates [lindex [dict get $nets $kind] 0] $direction
            }
            lappend strips [list [expr {$edge + 0.145 + $j * $pitch}] $net $gates]
            incr j
        }
        set edge [expr {$edge + $n * $pitch + 0.29 + $island_gap}]
    }
    dict set geometry $row strips $strips
    dict set geometry $row span [list [expr {$x - $total / 2.0}] [expr {$x + $total / 2.0}]]

    # rails, each over the diffusions of its own net only
    foreach rail $rails {
        lassign $rail net f0 f1
        set xs [lsort -real [lmap strip $strips {
            if {[lindex $strip 1] ne $net} continue
            lindex $strip 0
        }]]
        set rx0 [expr {[lindex $xs 0] - 0.3}]
        set rx1 [expr {[lindex $xs end] + 0.3}]
        set ry0 [expr {$y + $f0 * $w}]
        set ry1 [expr {$y + $f1 * $w}]
        rect m2 $rx0 $ry0 $rx1 $ry1
        dict set geometry $row rail $net [list $rx0 $ry0 $rx1 $ry1]
    }

    # Diffusions land on rails or run out of the row. A diode's drain with no rail is
    # joined in m1 to its own gate pad instead, which keeps its net off the rails.
    set inner [expr {$y - $side * $w / 2.0}]
    foreach strip $strips {
        lassign $strip sx net gates
        if {$net in $drops} {
            rect m1 [expr {$sx - 0.115}] $inner [expr {$sx + 0.115}] $drop_y
        } elseif {[dict exists $geometry $row rail $net]} {
            lassign [dict get $geometry $row rail $net] - ry0 - ry1
            via 1 [expr {$sx - 0.13}] [expr {$ry0 + 0.05}] [expr {$sx + 0.13}] [expr {$ry1 - 0.05}]
        } elseif {[dict exists $gates $net]} {
            set direction [dict get $gates $net]
            set fx [expr {$sx - $direction * ($l / 2.0 + 0.145)}]
            rect m1 [expr {$fx + $direction * ($l / 2.0 - 0.3)}] [expr {$y + $side * $pad}] \
                [expr {$sx + $direction * 0.115}] [expr {$y + $side * ($w / 2.0 - 0.3)}]
        } else {
            error "$row row: no rail for $net"
        }
    }

    # gate bars, each pad tied by an m1 stub to the bar of its net
    set pad_inner [expr {$y + $side * ($pad - 0.23)}]
    set level 0
    foreach net $bars {
        set near [expr {$y + $side * ($pad + $bar_gap + $level * ($bar_h + $bar_space))}]
        set far [expr {$near + $side * $bar_h}]
        set xs {}
        foreach finger_at $fingers {
            lassign $finger_at fx kind
            if {$kind eq "D" || [lindex [dict get $nets $kind] 0] ne $net} continue
            lappend xs $fx
            rect m1 [expr {$fx - $stub / 2}] $pad_inner [expr {$fx + $stub / 2}] $far
            via 1 [expr {$fx - $stub / 2}] $near [expr {$fx + $stub / 2}] $far
        }
        set xs [lsort -real $xs]
        set bx0 [expr {[lindex $xs 0] - $stub / 2}]
        set bx1 [expr {[lindex $xs end] + $stub / 2}]
        rect m2 $bx0 $near $bx1 $far
        lassign [lsort -real [list $near $far]] by0 by1
        dict set geometry $row bar $net [list $bx0 $by0 $bx1 $by1]
        incr level
    }

    # dummy gates round the row's ends
    foreach end {0 end} direction {-1 1} {
        lassign [lindex $fingers $end] fx kind
        if {$kind ne "D"} continue
        set hs [expr {min(0.3, ($l - 0.04) / 2)}]
        set strip_x [expr {$fx + $direction * ($l / 2.0 + 0.145)}]
        set hook_x0 [expr {$strip_x + $direction * 0.315}]
        set hook_x1 [expr {$strip_x + $direction * 0.615}]
        set turn1 [expr {$y + $side * ($pad + 0.3)}]
        rect m1 [expr {$fx - $direction * $hs}] $pad_inner $hook_x1 $turn1
        rect m1 $hook_x0 $turn1 $hook_x1 $drop_y
        rect m1 $strip_x $drop_y $hook_x1 [expr {$drop_y + $side * 0.7}]
    }
}

proc bar_of {row net} {
    global geometry
    return [dict get $geometry $row bar $net]
}

# Vertical strap in m3 at x, and an m2 shape run out to it and joined by a via.
proc strap {x y0 y1} {
    global strap_w
    rect m3 [expr {$x - $strap_w / 2}] $y0 [expr {$x + $strap_w / 2}] $y1
}

proc join_m2 {shape x} {
    global strap_w
    lassign $shape x0 y0 x1 y1
    set h [expr {$strap_w / 2}]
    rect m2 [expr {min($x0, $x - $h)}] $y0 [expr {max($x1, $x + $h)}] $y1
    via 2 [expr {$x - $h + 0.1}] [expr {$y0 + 0.05}] [expr {$x + $h - 0.1}] [expr {$y1 - 0.05}]
}

# A label sits on a small box, clear of the vias.
proc label_port {name layer x y} {
    setbox [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}

# fingers
set pair [make_finger nfet_01v8_lvt $pair_w $pair_l 1]
set tail [make_finger nfet_01v8 $tail_w $tail_l 1]
set diode [make_finger nfet_01v8 $diode_w $diode_l 1]
set unit [make_finger pfet_01v8_lvt $unit_w $unit_l 1]
set load [make_finger pfet_01v8_lvt $load_w $load_l -1]
set replica [make_finger pfet_01v8_lvt $finger_w $finger_l -1]

# resistors and capacitors
set sense_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 \
    l $sense_bar nx $sense_bends snake 1 guard 0]
load $sense_cell
lassign [bbox_um xpc,xhrpoly] sense_x0 - sense_x1 -
lassign [bbox_um *] sense_edge0 - sense_edge1 -
lassign [bbox_um xpc] - sense_contact0 - -
set diode_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 \
    l $diode_bar nx 2 snake 1 guard 0]
load $diode_cell
lassign [bbox_um xpc] - diode_contact0 - -
set mirror_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 \
    l $mirror_bar nx 2 snake 1 guard 0]
load $mirror_cell
lassign [bbox_um xpc] - mirror_contact0 - -
# A MIM cell and where its generator put the bottom plate (m3), its contact, the top
# plate's lower edge and the right end of its m4 bar.
proc make_mim {side} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side nx 1 ny 1]
    load $cell
    lassign [bbox_um metal3] x0 y0 - y1
    lassign [bbox_um mimcc] contact_x0 - contact_x1 -
    lassign [bbox_um mimcap] - top_y0 - -
    lassign [bbox_um metal4] - - bar_x1 -
    return [list $cell $x0 $y0 $y1 $contact_x0 $contact_x1 $top_y0 $bar_x1]
}
lassign [make_mim $cap_side] cap_cell cap_x0 cap_y0 cap_y1 contact_x0 contact_x1 top_y0 plate_bar_x1
lassign [make_mim $shunt_side] shunt_cell shunt_x0 shunt_y0 shunt_y1 shunt_contact_x0 \
    shunt_contact_x1 shunt_top_y0 shunt_bar_x1

set geometry [dict create]
load ota_cmfb

# The tail and reference rows set the block's width. Channels for m3 straps run down both
# sides, the diode_ref strap nearest the rows and away from the diode_sense and vcmfb straps.
set half [expr {[row_width $tail $reference_islands] / 2.0}]
set x [expr {-$half - 1.7}]
foreach net {diode_ref source diode_sense vcmfb} {
    dict set strap_x $net $x
    set x [expr {$x - $strap_pitch}]
}
set vdd_x [expr {$x - 0.2}]
set x [expr {$half + 1.7}]
foreach net {rep_drain rep_gate sense rep_tail} {
    dict set strap_x $net $x
    set x [expr {$x + $strap_pitch}]
}
set vss_x [expr {$x + 0.6}]

# n-channel rows, each with its gate bars above and a substrate tap below
proc tap_below {finger y} {
    return [expr {$y - [dict get $finger w] / 2.0 - 0.78}]
}
proc row_height {finger bars} {
    global bar_gap bar_h bar_space
    return [expr {[dict get $finger pad] + $bar_gap + $bars * ($bar_h + $bar_space) - $bar_space}]
}

set pair_y 0
set tap_y [tap_below $pair $pair_y]
place_row pair $pair $pair_islands $pair_nets [expr {[row_width $pair $pair_islands] / 2.0 - $half}] $pair_y \
    {{diode_sense -0.47 -0.34} {source -0.065 0.065} {diode_ref 0.34 0.47}} \
    {vocm sense} {vss} $tap_y
place_row cascode $pair $cascode_islands $cascode_nets [expr {$half - [row_width $pair $cascode_islands] / 2.0}] $pair_y \
    {{rep_drain -0.4 -0.1} {rep_gate 0.1 0.4}} {vocm} {vss} $tap_y
set taps [list $tap_y]

set y [expr {$tap_y - 0.9 - [row_height $diode 1]}]
set tap_y [tap_below $diode $y]
place_row diode $diode $diode_islands $diode_nets [expr {[row_width $diode $diode_islands] / 2.0 - $half}] $y \
    {{vcmfb -0.05 0.05}} {vcmfb} {vss} $tap_y
lappend taps $tap_y

# reference row between the two tail rows
foreach row {tail_top reference tail_bottom} {
    set y [expr {$tap_y - 0.9 - [row_height $tail 1]}]
    set tap_y [tap_below $tail $y]
    if {$row eq "reference"} {
        place_row $row $tail $reference_islands $reference_nets 0 $y \
            {{rep_drain -0.15 0.15}} {rep_gate} {vss} $tap_y
    } else {
        place_row $row $tail $tail_islands $tail_nets 0 $y \
            {{source -0.15 0.15}} {rep_gate} {vss} $tap_y
    }
    lappend taps $tap_y
}

# p-channel rows in one n-well at vdd, its tap strip below them
set well_tap [expr {$pair_y + [row_height $pair 2] + 0.9}]
set mirror_y [expr {$well_tap + 0.9 + [row_height $load 2]}]
set replica_y [expr {$well_tap + 2.9}]
set mirror_top [expr {$mirror_y + $load_w / 2.0}]
set well_top [expr {$mirror_top + 0.5}]

# diode and mirror resistors above their units, contacts down
set contact_y [expr {$well_top + 0.6 + 0.2}]
set vdd_bar [list [expr {$contact_y + 0.4}] [expr {$contact_y + 1.1}]]
set rise_y [expr {$contact_y + 1.1}]
place_row mirror $load $mirror_islands $mirror_nets \
    [expr {[row_width $load $mirror_islands] / 2.0 - $half - 1.2}] $mirror_y {{vcmfb -0.15 0.15}} \
    {diode_ref diode_sense} {vdd s_xdr1 s_xdr2 s_xmm1 s_xmm2 s_xmm3 s_xmm4 s_xmm5 s_xmm6} $rise_y
set replica_x [expr {$half + 1.2 - [row_width $unit $replica_islands] / 2.0}]
place_row replica $unit $replica_islands $replica_nets $replica_x $replica_y \
    {{rep_tail -0.15 0.15}} {vbp} {vdd} $well_tap

lassign [dict get $geometry mirror span] mirror_x0 mirror_x1
lassign [dict get $geometry replica span] replica_x0 replica_x1
rect nwell [expr {$mirror_x0 - 1.0}] [expr {$well_tap - 0.6}] [expr {$replica_x1 + 1.0}] $well_top
tap_strip [expr {$mirror_x0 - 0.8}] [expr {$replica_x1 + 0.8}] $well_tap nsd nsc

set resistors {}
foreach strip [dict get $geometry mirror strips] {
    lassign $strip sx net
    if {![string match s_* $net]} continue
    if {[string match s_xdr* $net]} {
        set cell $diode_cell
        set bottom $diode_contact0
    } else {
        set cell $mirror_cell
        set bottom $mirror_contact0
    }
    place $cell [expr {$sx + 0.415}] [expr {$contact_y - $bottom}] r_$net
    lappend resistors [expr {$sx + 0.415}]
}
foreach rx $resistors {
    foreach cx [list [expr {$rx - 0.415}] [expr {$rx + 0.415}]] {
        setbox [expr {$cx - 0.085}] [expr {$contact_y + 0.1}] [expr {$cx + 0.085}] [expr {$contact_y + 2.06}]
        sky130::mcon_draw
    }
    via 1 [expr {$rx + 0.285}] [expr {$contact_y + 0.45}] [expr {$rx + 0.545}] [expr {$contact_y + 1.05}]
}

# vdd bar over the resistors' upper ends, the diode units' sources and the dummies
foreach strip [dict get $geometry mirror strips] {
    lassign $strip sx net
    if {$net ne "vdd"} continue
    via 1 [expr {$sx - 0.13}] [expr {$contact_y + 0.45}] [expr {$sx + 0.13}] [expr {$contact_y + 1.05}]
}
rect m2 $vdd_x [lindex $vdd_bar 0] [expr {$mirror_x1 + 0.5}] [lindex $vdd_bar 1]

# replica pair fingers, their n-well joined to the vdd well below, a tap strip on each side
set finger_x $replica_x
set finger_y [expr {$well_top + 1.8 + $finger_w / 2.0}]
set finger_top [expr {$finger_y + $finger_w / 2.0}]
set finger_bottom [expr {$finger_y - $finger_w / 2.0}]
place_row fingers $replica {{F F}} {F {vcmi rep_gate rep_tail}} $finger_x $finger_y \
    {{rep_tail 0.28 0.32}} {vcmi} {rep_gate} [expr {$finger_top + 1.0}]
set tie_y [list [expr {$finger_top + 1.3}] [expr {$finger_top + 1.8}]]
foreach sign {-1 1} {
    set tap_x [expr {$finger_x + $sign * ([dict get $replica pitch] + 0.795)}]
    rect nsd [expr {$tap_x - 0.25}] $finger_bottom [expr {$tap_x + 0.25}] $finger_top
    rect nsc [expr {$tap_x - 0.085}] [expr {$finger_bottom + 0.15}] [expr {$tap_x + 0.085}] [expr {$finger_top - 0.15}]
    rect li [expr {$tap_x - 0.085}] [expr {$finger_bottom + 0.07}] [expr {$tap_x + 0.085}] [expr {$finger_top - 0.07}]
    rect mcon [expr {$tap_x - 0.085}] [expr {$finger_bottom + 0.3}] [expr {$tap_x + 0.085}] [expr {$finger_top - 0.3}]
    rect m1 [expr {$tap_x - 0.3}] [expr {$finger_bottom + 0.1}] [expr {$tap_x + 0.3}] [lindex $tie_y 1]
    dict set tie_x $sign $tap_x
}
rect nwell [expr {$finger_x - 3.3}] [expr {$well_top - 0.5}] [expr {$finger_x + 3.3}] [expr {$finger_top + 0.5}]
via 1 [expr {$finger_x - 0.13}] [expr {$finger_top + 0.4}] [expr {$finger_x + 0.13}] [expr {$finger_top + 1.0}]
set finger_drain [list [expr {$finger_x - 0.13}] [expr {$finger_top + 0.35}] [expr {$finger_x + 0.13}] [expr {$finger_top + 1.05}]]

# taps joined over the fingers, the left one to the vdd bar
rect m1 [expr {[dict get $tie_x -1] - 0.3}] [lindex $tie_y 0] [expr {[dict get $tie_x 1] + 0.3}] [lindex $tie_y 1]
set tap_x [dict get $tie_x -1]
rect m1 [expr {$tap_x - 0.3}] [lindex $vdd_bar 0] [expr {$tap_x + 0.3}] [expr {$finger_bottom + 0.5}]
rect m2 $mirror_x1 [lindex $vdd_bar 0] [expr {$tap_x + 0.3}] [lindex $vdd_bar 1]
via 1 [expr {$tap_x - 0.25}] [expr {[lindex $vdd_bar 0] + 0.05}] [expr {$tap_x + 0.25}] [expr {[lindex $vdd_bar 1] - 0.05}]

# sense strings below the rows, contacts up, with their links in m2 above them
set string_pitch [expr {$sense_x1 - $sense_x0 + 0.48}]
set string_count [llength $string_order]
set link_y [expr {$tap_y - 0.5 - 0.4}]
set tracks {}
for {set k 0} {$k < 4} {incr k} {
    lappend tracks [list [expr {$link_y - ($k + 1) * 1.0 + 0.4}] [expr {$link_y - $k * 1.0}]]
}
# tracks from the top: outp, outn, N links and sense, P links
lassign $tracks outp_track outn_track n_track p_track
set contact_top [expr {[lindex $p_track 0] - 0.9}]
set string_y [expr {$contact_top + $sense_contact0}]
set first_x [expr {$vdd_x - $sense_edge0}]
set strings_x1 [expr {$first_x + ($string_count - 1) * $string_pitch + $sense_edge1}]

# The strings are flattened into one cell, so that Magic writes one resistor implant over
# them. Drawn as separate cells, the implant left 0.08 um slots between them (rpm.2).
load sense_strings
for {set k 0} {$k < $string_count} {incr k} {
    place $sense_cell [expr {$first_x + $k * $string_pitch}] $string_y string_$k v
}
select top cell
flatten sense_array
load ota_cmfb
place sense_array 0 0 sense_array

set ends {}
for {set k 0} {$k < $string_count} {incr k} {
    set cx [expr {$first_x + $k * $string_pitch}]
    set segment [lindex $string_order $k]
    dict set ends $segment [list [expr {$cx + $sense_x0 + 0.175}] [expr {$cx + $sense_x1 - 0.175}]]
    foreach ex [dict get $ends $segment] {
        setbox [expr {$ex - 0.085}] [expr {$contact_top - 2.06}] [expr {$ex + 0.085}] [expr {$contact_top - 0.1}]
        sky130::mcon_draw
    }
}

proc link {track x0 x1} {
    global contact_top
    lassign $track ty0 ty1
    foreach x [list $x0 $x1] {
        rect m1 [expr {$x - 0.115}] [expr {$contact_top - 1.0}] [expr {$x + 0.115}] $ty1
        via 1 [expr {$x - 0.13}] [expr {$ty0 + 0.05}] [expr {$x + 0.13}] [expr {$ty1 - 0.05}]
    }
    rect m2 [expr {min($x0, $x1) - 0.18}] $ty0 [expr {max($x0, $x1) + 0.18}] $ty1
}
foreach side {P N} track [list $p_track $n_track] {
    for {set k 1} {$k < 4} {incr k} {
        link $track [lindex [dict get $ends $side$k] 1] [lindex [dict get $ends $side[expr {$k + 1}]] 0]
    }
}
link $n_track [lindex [dict get $ends P4] 1] [lindex [dict get $ends N4] 1]
set sense_end [expr {max([lindex [dict get $ends P4] 1], [lindex [dict get $ends N4] 1])}]

# bypass capacitors right of the strings and the sense load below them, top plates on sense
set sx [dict get $strap_x sense]
set cap_x [expr {$strings_x1 + 1.0 - $cap_x0}]
set shunt_x [expr {$strings_x1 + 1.0 - $shunt_x0}]
foreach {x0 x1} [list [expr {$cap_x + $contact_x0}] [expr {$cap_x + $contact_x1}] \
        [expr {$shunt_x + $shunt_contact_x0}] [expr {$shunt_x + $shunt_contact_x1}]] {
    if {$sx - 0.4 < $x0 || $sx + 0.4 > $x1} {error "the sense strap misses a top plate"}
}
set cap_top_y [expr {[lindex $p_track 0] - 1.5 - $cap_y1}]
set cap_bottom_y [expr {$cap_top_y - ($cap_y1 - $cap_y0) - 1.5}]
set shunt_y [expr {$cap_bottom_y + $cap_y0 - 1.5 - $shunt_y1}]
place $cap_cell $cap_x $cap_top_y cap_p
place $cap_cell $cap_x $cap_bottom_y cap_n
place $shunt_cell $shunt_x $shunt_y cap_g

# sense from its strap straight down over the top plates in m4
rect m2 $sense_end [lindex $n_track 0] [expr {$sx + 0.4}] [lindex $n_track 1]
via 2 [expr {$sx - 0.3}] [expr {[lindex $n_track 0] + 0.05}] [expr {$sx + 0.3}] [expr {[lindex $n_track 1] - 0.05}]
rect m3 [expr {$sx - 0.4}] [expr {[lindex $n_track 0] - 1.0}] [expr {$sx + 0.4}] [lindex $n_track 1]
via 3 [expr {$sx - 0.3}] [expr {[lindex $n_track 0] - 0.9}] [expr {$sx + 0.3}] [expr {[lindex $n_track 0] - 0.3}]
rect m4 [expr {$sx - 0.4}] [expr {$shunt_y + $shunt_top_y0 + 0.3}] [expr {$sx + 0.4}] [expr {[lindex $n_track 0] - 0.3}]

# outp and outn from the strings' outer ends to the bottom plates' m4 bars. The m3 plate is
# not touched from outside the capacitor cell, because Magic then reads it as unrelated m3.
set out_x [expr {$cap_x + $plate_bar_x1 + 1.2}]
foreach net {outp outn} segment {P1 N1} track [list $outp_track $outn_track] cy [list $cap_top_y $cap_bottom_y] {
    lassign $track ty0 ty1
    set ex [lindex [dict get $ends $segment] 0]
    rect m1 [expr {$ex - 0.115}] [expr {$contact_top - 1.0}] [expr {$ex + 0.115}] $ty1
    via 1 [expr {$ex - 0.13}] [expr {$ty0 + 0.05}] [expr {$ex + 0.13}] [expr {$ty1 - 0.05}]
    rect m2 [expr {$ex - 0.18}] $ty0 [expr {$out_x + 0.4}] $ty1
    via 2 [expr {$out_x - 0.3}] [expr {$ty0 + 0.05}] [expr {$out_x + 0.3}] [expr {$ty1 - 0.05}]
    via 3 [expr {$out_x - 0.3}] [expr {$ty0 + 0.05}] [expr {$out_x + 0.3}] [expr {$ty1 - 0.05}]
    rect m4 [expr {$out_x - 0.4}] [expr {$cy - 2.0}] [expr {$out_x + 0.4}] $ty1
    rect m4 [expr {$cap_x + $plate_bar_x1 - 0.3}] [expr {$cy - 2.0}] [expr {$out_x + 0.4}] [expr {$cy + 2.0}]
    dict set out_strap $net [list $out_x [expr {$cy + 3.0}]]
    set out_x [expr {$out_x + $strap_pitch}]
}

# sense load's bottom plate up to the lowest substrate tap, then over to the vss strap
set ground_x [expr {$shunt_x + $shunt_bar_x1 + 1.2}]
set ground_y [lindex $taps end]
rect m4 [expr {$shunt_x + $shunt_bar_x1 - 0.3}] [expr {$shunt_y - 2.0}] [expr {$ground_x + 0.4}] [expr {$shunt_y + 2.0}]
rect m4 [expr {$ground_x - 0.4}] [expr {$shunt_y - 2.0}] [expr {$ground_x + 0.4}] [expr {$ground_y + 0.4}]
via 3 [expr {$ground_x - 0.3}] [expr {$ground_y - 0.3}] [expr {$ground_x + 0.3}] [expr {$ground_y + 0.3}]
via 2 [expr {$ground_x - 0.3}] [expr {$ground_y - 0.3}] [expr {$ground_x + 0.3}] [expr {$ground_y + 0.3}]
rect m2 $vss_x [expr {$ground_y - 0.4}] [expr {$ground_x + 0.4}] [expr {$ground_y + 0.4}]

# straps and their joins
proc joins {net shapes} {
    global strap_x
    set x [dict get $strap_x $net]
    set ys {}
    foreach shape $shapes {
        join_m2 $shape $x
        lappend ys [lindex $shape 1] [lindex $shape 3]
    }
    set ys [lsort -real $ys]
    strap $x [expr {[lindex $ys 0] - 0.05}] [expr {[lindex $ys end] + 0.05}]
}
joins vcmfb [list [rail_of mirror vcmfb] [rail_of diode vcmfb] [bar_of diode vcmfb]]
joins diode_ref [list [bar_of mirror diode_ref] [rail_of pair diode_ref]]
joins diode_sense [list [bar_of mirror diode_sense] [rail_of pair diode_sense]]
joins source [list [rail_of pair source] [rail_of tail_top source] [rail_of tail_bottom source]]
joins rep_drain [list [rail_of cascode rep_drain] [rail_of reference rep_drain]]
joins rep_gate [list [rail_of cascode rep_gate] [bar_of tail_top rep_gate] [bar_of reference rep_gate] \
    [bar_of tail_bottom rep_gate] $finger_drain]
joins sense [list [bar_of pair sense]]
strap [dict get $strap_x sense] [lindex [bar_of pair sense] 1] [lindex $n_track 1]
joins rep_tail [list [rail_of replica rep_tail] [rail_of fingers rep_tail]]

# vocm bars of the pair and the cascode joined
lassign [bar_of pair vocm] x0 y0 - y1
lassign [bar_of cascode vocm] - - x1 -
rect m2 $x0 $y0 $x1 $y1

# substrate taps, all joined by an m2 strap on the right
set vss_top [lindex $taps 0]
set vss_bottom [lindex $taps end]
foreach tap_y $taps {
    tap_strip [expr {-$half - 1.1}] [expr {$vss_x + 0.6}] $tap_y psd psc
    via 1 [expr {$vss_x - 0.4}] [expr {$tap_y - 0.3}] [expr {$vss_x + 0.4}] [expr {$tap_y + 0.3}]
}
rect m2 [expr {$vss_x - 0.5}] [expr {$vss_bottom - 0.4}] [expr {$vss_x + 0.5}] [expr {$vss_top + 0.4}]

# n-well tap joined to the vdd bar on the left
rect m1 $vdd_x [expr {$well_tap - 0.5}] [expr {$mirror_x0 - 0.7}] [expr {$well_tap + 0.5}]
via 1 [expr {$vdd_x + 0.1}] [expr {$well_tap - 0.3}] [expr {$vdd_x + 0.9}] [expr {$well_tap + 0.3}]
rect m2 $vdd_x [expr {$well_tap - 0.4}] [expr {$vdd_x + 1.0}] [lindex $vdd_bar 1]

# ports
label_port vdd m1 [expr {$vdd_x + 2.0}] $well_tap
label_port vss m1 [expr {$vss_x - 3.0}] $vss_top
label_port outp m4 {*}[dict get $out_strap outp]
label_port outn m4 {*}[dict get $out_strap outn]
lassign [bar_of pair vocm] x0 y0 x1 y1
label_port vocm m2 [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]
lassign [bar_of fingers vcmi] x0 y0 x1 y1
label_port vcmi m2 [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]
lassign [bar_of diode vcmfb] x0 y0 x1 y1
label_port vcmfb m2 [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]
lassign [bar_of replica vbp] x0 y0 x1 y1
label_port vbp m2 [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]

# write
select top cell
puts "ota_cmfb: [join [lmap v [box size] {expr {$v * 0.005}}] { x }] um"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
