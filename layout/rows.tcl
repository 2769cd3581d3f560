# Rows of abutted single-finger devices from the kit's generators, for the layout scripts

# Make one finger and read back where the generator put its diffusion and gate pads.
proc make_finger {kind w l} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 1]
    load $cell
    if {[string match nfet* $kind]} {
        set diff [bbox_um ndiff,ndiffc,nmos]
    } else {
        set diff [bbox_um pdiff,pdiffc,pmos,pmoslvt]
    }
    set metal [bbox_um metal1]
    lassign $diff dx0 dy0 dx1 dy1
    set center_x [expr {($dx0 + $dx1) / 2.0}]
    set center_y [expr {($dy0 + $dy1) / 2.0}]
    # abutted fingers share the 0.29 um diffusion beyond each gate
    set pitch [expr {$dx1 - $dx0 - 0.29}]
    return [dict create cell $cell w $w l $l pitch $pitch \
        center_x $center_x center_y $center_y \
        pad_top [expr {[lindex $metal 3] - $center_y}]]
}

proc is_dummy {nets kind} {
    return [expr {[llength [dict get $nets $kind]] == 1}]
}

# Net of every shared diffusion in a row of abutted single fingers. Neighbours of two
# kinds meet on the source, a run of one kind alternates drain and source from there,
# and an end dummy takes the net of the diffusion that it shares on both sides.
proc diffusion_nets {row order nets} {
    set n [llength $order]
    for {set j 0} {$j <= $n} {incr j} {set side($j) ""}
    for {set i 1} {$i < $n} {incr i} {
        set left [lindex $order [expr {$i - 1}]]
        set right [lindex $order $i]
        if {![is_dummy $nets $left] && ![is_dummy $nets $right] && $left ne $right} {
            set side($i) S
        }
    }
    set seeded 0
    for {set pass 0} {$pass <= 2 * $n + 2} {incr pass} {
        set changed 0
        for {set i 0} {$i < $n} {incr i} {
            if {[is_dummy $nets [lindex $order $i]]} continue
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
        # a row of one kind has no fixed boundary: start it on the source
        set open -1
        for {set i 0} {$i < $n} {incr i} {
            if {![is_dummy $nets [lindex $order $i]] && $side($i) eq ""} {set open $i; break}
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
            if {[is_dummy $nets $kind] || $side($j) eq ""} continue
            set terminals [dict get $nets $kind]
            set found [lindex $terminals [expr {$side($j) eq "D" ? 1 : 2}]]
            if {$net ne "" && $net ne $found} {
                error "$row row: diffusion $j is both $net and $found"
            }
            set net $found
        }
        lappend result $net
    }
    # end dummies
    foreach {outer inner} [list 0 1 $n [expr {$n - 1}]] {
        if {[lindex $result $outer] eq ""} {
            lset result $outer [lindex $result $inner]
        }
    }
    for {set j 0} {$j <= $n} {incr j} {
        if {[lindex $result $j] eq ""} {
            error "$row row: diffusion $j has no net (a dummy inside the row?)"
        }
    }
    return $result
}

# Place a row of abutted fingers centred on (x, y), with an m2 rail over the
# fingers for each diffusion net and m2 gate bars above and below. Rails are
# given as fractions of the finger width; bars are listed from the row outwards.
proc place_row {row finger order nets x y rails top_bars bottom_bars} {
    global stub_w bar_h bar_gap bar_space geometry
    set n [llength $order]
    set pitch [dict get $finger pitch]
    set w [dict get $finger w]
    set pad [dict get $finger pad_top]
    set first [expr {$x - ($n - 1) * $pitch / 2.0}]
    # narrow the stubs on short fingers, where a via's m1 would come within 0.14 um of the next stub
    set stub [expr {min($stub_w, $pitch - 0.24)}]
    if {$stub < 0.26} {error "$row row: pitch $pitch leaves no room for a gate via"}

    # fingers
    for {set i 0} {$i < $n} {incr i} {
        set fx [expr {$first + $i * $pitch}]
        setbox [expr {$fx - [dict get $finger center_x]}] [expr {$y - [dict get $finger center_y]}] \
            [expr {$fx - [dict get $finger center_x]}] [expr {$y - [dict get $finger center_y]}]
        getcell [dict get $finger cell] child 0 0
        identify ${row}_[lindex $order $i]_$i
    }

    # rails and their vias on each diffusion
    set strip_nets [diffusion_nets $row $order $nets]
    set strip0 [expr {$first - $pitch / 2.0}]
    set x0 [expr {$strip0 - 0.3}]
    set x1 [expr {$strip0 + $n * $pitch + 0.3}]
    foreach rail $rails {
        lassign $rail net f0 f1
        set y0 [expr {$y + $f0 * $w}]
        set y1 [expr {$y + $f1 * $w}]
        rect m2 $x0 $y0 $x1 $y1
        dict set geometry $row rail $net [list $x0 $y0 $x1 $y1]
    }
    for {set j 0} {$j <= $n} {incr j} {
        set net [lindex $strip_nets $j]
        if {![dict exists $geometry $row rail $net]} {
            error "$row row: no rail for diffusion net $net"
        }
        lassign [dict get $geometry $row rail $net] rx0 y0 rx1 y1
        set sx [expr {$strip0 + $j * $pitch}]
        via1 [expr {$sx - 0.13}] [expr {$y0 + 0.05}] [expr {$sx + 0.13}] [expr {$y1 - 0.05}]
    }
    dict set geometry $row strips [list $strip0 [expr {$strip0 + $n * $pitch}]]
    dict set geometry $row diffusion_nets $strip_nets
    dict set geometry $row first $first

    # gate bars, each finger's pad tied by an m1 stub to the first bar of its net
    foreach {side bars sign} [list top $top_bars 1 bottom $bottom_bars -1] {
        set level 0
        foreach net $bars {
            set near [expr {$pad + $bar_gap + $level * ($bar_h + $bar_space)}]
            set far [expr {$near + $bar_h}]
            set ys [lsort -real [list [expr {$y + $sign * $near}] [expr {$y + $sign * $far}]]]
            set xs {}
            for {set i 0} {$i < $n} {incr i} {
                set kind [lindex $order $i]
                if {[lindex [dict get $nets $kind] 0] ne $net} continue
                set fx [expr {$first + $i * $pitch}]
                lappend xs $fx
                set pad_inner [expr {$y + $sign * ($pad - 0.23)}]
                set span [lsort -real [list $pad_inner [expr {$y + $sign * $far}]]]
                rect m1 [expr {$fx - $stub / 2}] [lindex $span 0] [expr {$fx + $stub / 2}] [lindex $span 1]
                via1 [expr {$fx - $stub / 2}] [lindex $ys 0] [expr {$fx + $stub / 2}] [lindex $ys 1]
            }
            if {$xs ne ""} {
                set xs [lsort -real $xs]
                set bx0 [expr {[lindex $xs 0] - $stub / 2}]
                set bx1 [expr {[lindex $xs end] + $stub / 2}]
                rect m2 $bx0 [lindex $ys 0] $bx1 [lindex $ys 1]
                dict set geometry $row $side $net [list $bx0 [lindex $ys 0] $bx1 [lindex $ys 1]]
            }
            incr level
        }
        dict set geometry $row ${side}_extent [expr {$y + $sign * ($pad + $bar_gap + \
            [llength $bars] * ($bar_h + $bar_space) - $bar_space)}]
    }
}

# n-well around a pfet row, a vdd tap strip above it, and m2 end straps from the row's vdd
# rail up to the tap; returns the tap's y
proc well_and_tap {row finger y} {
    global geometry
    lassign [dict get $geometry $row strips] x0 x1
    set tap_y [expr {$y + [dict get $finger pad_top] + 0.8}]
    rect nwell [expr {$x0 - 1.8}] [expr {$y - [dict get $finger pad_top] - 0.065}] \
        [expr {$x1 + 1.8}] [expr {$tap_y + 0.6}]
    tap_strip [expr {$x0 - 1.4}] [expr {$x1 + 1.4}] $tap_y nsd nsc
    lassign [rail_of $row vdd] - vy0 - vy1
    foreach {ex0 ex1} [list [expr {$x0 - 1.2}] [expr {$x0 - 0.6}] [expr {$x1 + 0.6}] [expr {$x1 + 1.2}]] {
        rect m2 $ex0 $vy0 $ex1 [expr {$tap_y + 0.45}]
        via1 $ex0 [expr {$tap_y - 0.3}] $ex1 [expr {$tap_y + 0.3}]
    }
    rect m2 [expr {$x0 - 1.2}] $vy0 [expr {$x1 + 1.2}] $vy1
    return $tap_y
}

# A label sits on a small box at the middle of its shape, clear of the vias.
proc label_port {name layer x0 y0 x1 y1 {x ""}} {
    if {$x eq ""} {set x [expr {($x0 + $x1) / 2.0}]}
    set y [expr {($y0 + $y1) / 2.0}]
    setbox [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}

proc bar_of {row side net} {
    global geometry
    return [dict get $geometry $row $side $net]
}
