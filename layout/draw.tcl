proc snap {value} {return [format %.3f [expr {round($value * 200.0) / 200.0}]]}

proc set_box {x1 y1 x2 y2} {box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um}

# every paint and via is kept in drawn, so that a script can paint it again
proc paint_rect {layer args} {
    set_box {*}$args
    paint $layer
    lappend ::drawn [list paint_rect $layer {*}$args]
}

# the kit's via procedures read the box in internal units
proc via_at {level args} {
    set_box {*}$args
    units internal
    sg13g2::via${level}_draw {*}[expr {$level == 1 ? "horz" : ""}]
    units microns
    lappend ::drawn [list via_at $level {*}$args]
}

proc around {x y half} {return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]}

proc via1_at {x y} {via_at 1 {*}[around $x $y 0.1]}

# a port label on metal over a rectangle
proc port_at {net layer rect index} {
    set_box {*}$rect
    label $net c $layer
    port make $index
}

# Each device is generated off to the side and moved into place, because one cell may not be
# placed twice on one spot. The generator names a cell by a hash of its parameters, and two
# devices on one hash would share a cell, so every new cell is renamed at once.
proc generate {parent generator key params} {
    set name [string map {. _} $key]_[incr ::serial]
    load $parent -silent
    box -3000um [expr {$::serial * 40}]um -3000um [expr {$::serial * 40}]um
    magic::gencell sg13g2::$generator $name {*}$params
    load $parent -silent
    if {[lsearch [cellname list childinst $parent] $name] < 0} {error "$name did not land in $parent"}
    cellname rename [instance list celldef $name] ${parent}_$name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    return [list $name [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
