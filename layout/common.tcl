# Geometry helpers of the layout scripts, in um from the edit cell's origin

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc setbox {x0 y0 x1 y1} {
    set xs [lsort -real [list $x0 $x1]]
    set ys [lsort -real [list $y0 $y1]]
    box values [on_grid [lindex $xs 0]]um [on_grid [lindex $ys 0]]um \
        [on_grid [lindex $xs 1]]um [on_grid [lindex $ys 1]]um
}

proc rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

proc via {level x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    sky130::via${level}_draw
}

proc via1 {x0 y0 x1 y1} {via 1 $x0 $y0 $x1 $y1}
proc via2 {x0 y0 x1 y1} {via 2 $x0 $y0 $x1 $y1}
proc via3 {x0 y0 x1 y1} {via 3 $x0 $y0 $x1 $y1}

proc bbox_um {layers} {
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $layers
    set b [select bbox]
    select clear
    set result {}
    foreach v $b {lappend result [expr {$v * 0.005}]}
    return $result
}

# Horizontal tap strip with licon, li, mcon and an m1 rail 1 um tall.
proc tap_strip {x0 x1 y diffusion contact} {
    rect $diffusion $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect $contact [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.07}] [expr {$y - 0.085}] [expr {$x1 - 0.07}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.1}] [expr {$y - 0.5}] [expr {$x1 - 0.1}] [expr {$y + 0.5}]
}

proc rail_of {row net} {
    global geometry
    return [dict get $geometry $row rail $net]
}
