# ota_stage2 in batch Magic, from the kit's device generators

# device sizes (um)
set driver_w 10
set driver_l 2
set driver_fingers 21
set source_w 4
set source_l 1
set source_row 25
set equaliser_w 2
set equaliser_l 0.15
set rz_l 2.5
set cc_side 21.5

set gds_out build/layout/ota_stage2.gds

# floorplan of the right half (um)
set driver_x 26.0
set strap_gap 1.0
set strap_w 1.5
set bar_h 0.3
# The driver's drain rail covers only the top 2 um of its fingers: a rail over the whole
# finger put 27 fF of wiring between o1 and the output, 2 um leaves 19.5 fF.
set drain_rail_h 2.0

# shared helpers, and mirrored ones for the two halves
source layout/common.tcl

# Shapes are given in right-half coordinates and mirrored about x = 0 when side is -1.
proc mirror {x0 y0 x1 y1} {
    global side
    set a [expr {$side * $x0}]
    set b [expr {$side * $x1}]
    return [list [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1]
}

proc mrect {layer x0 y0 x1 y1} {
    setbox {*}[mirror $x0 $y0 $x1 $y1]
    paint $layer
}

proc mvia {level x0 y0 x1 y1} {
    setbox {*}[mirror $x0 $y0 $x1 $y1]
    sky130::via${level}_draw
}

proc place {cell x y name {flip 0} {offset {0 0}}} {
    global side
    set x [expr {$side * ($x - [lindex $offset 0])}]
    set y [expr {$y - [lindex $offset 1]}]
    setbox $x $y $x $y
    if {$flip} {getcell $cell h child 0 0} else {getcell $cell child 0 0}
    identify $name
}

proc label_port {name layer x y} {
    global side
    set x [expr {$side * $x}]
    setbox [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}

# Make a device and read back its diffusion's half width and height, and the offset of its
# centre from the cell's origin (gate contacts on one side only shift it).
proc make_mos {kind w l nf topc botc} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf $nf m 1 \
        guard 0 topc $topc botc $botc]
    load $cell
    if {[string match nfet* $kind]} {
        lassign [bbox_um ndiff,ndiffc,nmos,nmoslvt] x0 y0 x1 y1
    } else {
        lassign [bbox_um pdiff,pdiffc,pmos,pmoslvt] x0 y0 x1 y1
    }
    return [list $cell [expr {($x1 - $x0) / 2}] [expr {($y1 - $y0) / 2}] \
        [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# Horizontal tap strip with licon, li, mcon and an m1 rail 1 um tall, symmetric about x = 0.
proc centred_tap_strip {half y diffusion contact} {
    global side
    set side 1
    mrect $diffusion -$half [expr {$y - 0.25}] $half [expr {$y + 0.25}]
    mrect $contact [expr {0.15 - $half}] [expr {$y - 0.085}] [expr {$half - 0.15}] [expr {$y + 0.085}]
    mrect li [expr {0.07 - $half}] [expr {$y - 0.085}] [expr {$half - 0.07}] [expr {$y + 0.085}]
    mrect mcon [expr {0.3 - $half}] [expr {$y - 0.085}] [expr {$half - 0.3}] [expr {$y + 0.085}]
    mrect m1 [expr {0.1 - $half}] [expr {$y - 0.5}] [expr {$half - 0.1}] [expr {$y + 0.5}]
}

# generated cells
lassign [make_mos nfet_01v8_lvt $driver_w $driver_l $driver_fingers 0 1] \
    driver driver_half_w driver_half_h driver_cx driver_cy
lassign [make_mos pfet_01v8_lvt $source_w $source_l 1 1 0] \
    source_up source_half_w source_half_h up_cx up_cy
lassign [make_mos pfet_01v8_lvt $source_w $source_l 1 0 1] source_down - - down_cx down_cy
lassign [make_mos nfet_01v8_lvt $equaliser_w $equaliser_l 1 0 1] equaliser - equaliser_half_h eq_cx eq_cy

set rz [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $rz_l nx 1 guard 1]
load $rz
set rz_head [lindex [bbox_um metal1] 3]
lassign [bbox_um psd,psc] - rz_y0 - rz_y1

# The plate generator puts its bottom-plate contact bar in m4 on the +x side.
set cc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side nx 1 ny 1]
load $cc
lassign [bbox_um metal3] cc_m3_x0 cc_m3_y0 cc_m3_x1 cc_m3_y1
lassign [bbox_um mimcap] cc_cap_x0 cc_cap_y0 cc_cap_x1 cc_cap_y1

load ota_stage2

# vertical plan, from the driver's centre
set driver_pitch [expr {$driver_l + 0.29}]
set source_pitch [expr {2 * $source_half_w - 0.29}]
set drain_rail_y0 [expr {$driver_half_h - 0.5 - $drain_rail_h}]
set gate_bar_y1 [expr {-$driver_half_h - 0.25}]
set gate_bar_y0 [expr {$gate_bar_y1 - $bar_h}]
set vss_y [expr {$driver_half_h + 0.9}]
set well_y0 [expr {$vss_y + 0.85}]
set row2_y [expr {$well_y0 + 0.7 + $source_half_h}]
set vdd_y [expr {$row2_y + $source_half_h + 0.8}]
set row1_y [expr {$vdd_y + 0.8 + $source_half_h}]
set well_y1 [expr {$row1_y + $source_half_h + 0.7}]
set bar1_y [expr {$row1_y + $source_half_h + 0.3}]
set bar2_y [expr {$row2_y - $source_half_h - 0.3 - $bar_h}]
set equaliser_y [expr {($gate_bar_y0 + $gate_bar_y1) / 2}]
set rz_y [expr {-$driver_half_h - 1.0 - $rz_y1}]
set rz_tail [expr {$rz_y - $rz_head}]
set rz_bottom [expr {$rz_y + $rz_y0}]
set island_y0 [expr {$rz_bottom - 1.75}]
# The m3 under Rz's via stack must stay 1.34 um from the MIM (capm.11 in Magic) and 1.2 um
# from the bottom plate (capm.2b in KLayout).
set cc_top [expr {$island_y0 - 1.3}]
set cc_y1 [expr {$cc_top - $cc_m3_y1}]
set cc_y2 [expr {$cc_y1 - 2 * $cc_m3_y1 - 1.2}]
set bottom_y [expr {$cc_y2 + $cc_m3_y0}]

# horizontal plan
set strap_x0 [expr {$driver_x + $driver_half_w + $strap_gap}]
set strap_x1 [expr {$strap_x0 + $strap_w}]
set source_first [expr {$driver_x - ($source_row - 1) * $source_pitch / 2}]
set row_half [expr {($source_row + 1) * $source_pitch / 2}]
set cc_pitch [expr {-2 * $cc_cap_x0 + 1.2}]
set cc_inner [expr {$driver_x - $cc_pitch / 2}]
set cc_outer [expr {$driver_x + $cc_pitch / 2}]
set rz_x [expr {$cc_inner - $cc_cap_x1 + 1.0}]

# supplies and the source units' n-well, across both halves
centred_tap_strip [expr {$strap_x1 - 0.4}] $vss_y psd psc
centred_tap_strip [expr {$driver_x + $row_half + 1.4}] $vdd_y nsd nsc
set side 1
mrect nwell [expr {-$driver_x - $row_half - 1.8}] $well_y0 [expr {$driver_x + $row_half + 1.8}] $well_y1

# vbp bars joined on the centre line
mvia 1 -0.13 [expr {$bar1_y + 0.02}] 0.13 [expr {$bar1_y + $bar_h - 0.02}]
mvia 1 -0.13 [expr {$bar2_y + 0.02}] 0.13 [expr {$bar2_y + $bar_h - 0.02}]
mrect m2 -0.2 $bar2_y 0.2 [expr {$bar1_y + $bar_h}]

# o1 equaliser on the centre line, rst down to the bottom edge in m2
place $equaliser 0 $equaliser_y equaliser 0 [list $eq_cx $eq_cy]
set rst_y [expr {$equaliser_y - $equaliser_half_h}]
mrect m1 -0.15 [expr {$rst_y - 0.8}] 0.15 [expr {$rst_y - 0.2}]
mvia 1 -0.13 [expr {$rst_y - 1.2}] 0.13 [expr {$rst_y - 0.6}]
mrect m2 -0.2 $bottom_y 0.2 [expr {$rst_y - 0.65}]

foreach {side out o1} {-1 outp o1p 1 outn o1n} {
    set suffix [string index $out end]

    # driver: sources up to the vss tap, drains on one m2 rail, gates on an m1 bar
    place $driver $driver_x 0 driver_$suffix 0 [list $driver_cx $driver_cy]
    mrect m2 [expr {$driver_x - $driver_half_w - 0.3}] $drain_rail_y0 $strap_x1 [expr {$driver_half_h - 0.5}]
    for {set k 0} {$k <= $driver_fingers} {incr k} {
        set x [expr {$driver_x - $driver_half_w + 0.145 + $k * $driver_pitch}]
        if {$k % 2 == 0} {
            mrect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $vss_y
        } else {
            mvia 1 [expr {$x - 0.13}] [expr {$drain_rail_y0 + 0.1}] \
                [expr {$x + 0.13}] [expr {$driver_half_h - 0.6}]
        }
    }
    mrect m1 0.15 $gate_bar_y0 [expr {$driver_x + $driver_half_w - 0.3}] $gate_bar_y1

    # source units in two rows: sources to the vdd tap between them, drains on an m2 rail
    foreach {row y cell offset bar_y} [list 1 $row1_y $source_up [list $up_cx $up_cy] $bar1_y \
                                           2 $row2_y $source_down [list $down_cx $down_cy] $bar2_y] {
        for {set i 0} {$i < $source_row} {incr i} {
            place $cell [expr {$source_first + $i * $source_pitch}] $y source_$suffix${row}_$i 0 $offset
        }
        mrect m2 [expr {$source_first - $source_pitch / 2 - 0.3}] [expr {$y - 1.7}] $strap_x1 [expr {$y + 1.7}]
        for {set j 0} {$j <= $source_row} {incr j} {
            set x [expr {$source_first + ($j - 0.5) * $source_pitch}]
            if {$j % 2 == 0} {
                mrect m1 [expr {$x - 0.115}] [expr {min($y, $vdd_y)}] \
                    [expr {$x + 0.115}] [expr {max($y, $vdd_y)}]
            } else {
                mvia 1 [expr {$x - 0.13}] [expr {$y - 1.6}] [expr {$x + 0.13}] [expr {$y + 1.6}]
            }
        }
        set bar_x1 [expr {$source_first + ($source_row - 0.5) * $source_pitch}]
        mrect m1 0 $bar_y $bar_x1 [expr {$bar_y + $bar_h}]
    }

    # output strap in m3, from the upper source row down past the capacitors
    mrect m3 $strap_x0 $bottom_y $strap_x1 [expr {$row1_y + 1.7}]
    set drain_rail_y [expr {$drain_rail_y0 + $drain_rail_h / 2}]
    foreach {y h} [list $drain_rail_y [expr {$drain_rail_h / 2 - 0.1}] $row1_y 1.6 $row2_y 1.6] {
        mvia 2 [expr {$strap_x0 + 0.1}] [expr {$y - $h}] [expr {$strap_x1 - 0.1}] [expr {$y + $h}]
    }

    # Rz below the driver's inner end, its head on the gate bar and its tail down to the top plates
    place $rz $rz_x $rz_y rz_$suffix
    mrect m1 [expr {$rz_x - 0.5}] [expr {$rz_y + $rz_head - 0.4}] [expr {$rz_x + 0.5}] $gate_bar_y1
    mvia 1 [expr {$rz_x - 0.4}] [expr {$rz_tail + 0.3}] [expr {$rz_x + 0.4}] [expr {$rz_tail + 1.5}]
    mrect m2 [expr {$rz_x - 0.45}] [expr {$rz_bottom - 1.0}] [expr {$rz_x + 0.45}] [expr {$rz_tail + 1.55}]
    mvia 2 [expr {$rz_x - 0.4}] [expr {$rz_bottom - 0.95}] [expr {$rz_x + 0.4}] [expr {$rz_bottom - 0.4}]
    mrect m3 [expr {$rz_x - 0.45}] $island_y0 [expr {$rz_x + 0.45}] [expr {$rz_bottom - 0.35}]
    mvia 3 [expr {$rz_x - 0.4}] [expr {$island_y0 + 0.05}] [expr {$rz_x + 0.4}] [expr {$rz_bottom - 1.15}]
    mrect m4 [expr {$rz_x - 0.45}] $cc_y1 [expr {$rz_x + 0.45}] [expr {$rz_bottom - 1.1}]

    # Cc, 2 x 2 plates with the contact bars outwards, so the top plates join in m4 between them
    set plate 0
    foreach {x flip} [list $cc_inner [expr {$side > 0}] $cc_outer [expr {$side < 0}]] {
        foreach y [list $cc_y1 $cc_y2] {
            place $cc $x $y cc_${suffix}_$plate $flip
            incr plate
        }
    }
    mrect m4 [expr {$cc_inner - $cc_cap_x1 + 0.2}] [expr {$cc_y2 + $cc_cap_y0 + 0.2}] \
        [expr {$cc_outer + $cc_cap_x1 - 0.2}] [expr {$cc_y1 + $cc_cap_y1 - 0.2}]
    mrect m3 [expr {$cc_inner + $cc_m3_x0}] $bottom_y $strap_x1 $cc_top

    # ports
    label_port $o1 m1 [expr {($driver_x - $driver_half_w) / 2}] [expr {($gate_bar_y0 + $gate_bar_y1) / 2}]
    label_port $out m3 [expr {($strap_x0 + $strap_x1) / 2}] [expr {($row2_y + $vss_y) / 2}]
}

set side 1
label_port vdd m1 0 [expr {$vdd_y + 0.3}]
label_port vss m1 0 [expr {$vss_y + 0.3}]
label_port vbp m2 0 [expr {($bar2_y + $vdd_y) / 2}]
label_port rst m2 0 [expr {$bottom_y + 0.5}]

# write
select top cell
puts "ota_stage2: [join [lmap v [box size] {expr {$v * 0.005}}] { x }] um"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
