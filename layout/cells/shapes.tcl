# PAINT HELPERS
# Every coordinate is an integer number of nanometres on the 5 nm grid.

proc nm_from_um {value} {
    set nm [expr {round($value * 1000.0)}]
    if {abs($nm - $value * 1000.0) > 1e-6} {
        error "value $value um is not a whole number of nanometres"
    }
    if {$nm % 5 != 0} {
        error "value $value um is off the 5 nm grid"
    }
    return $nm
}

proc um {nm} {
    return [format "%.3fum" [expr {$nm / 1000.0}]]
}

proc check_grid {args} {
    foreach value $args {
        if {![string is integer -strict $value] || $value % 5 != 0} {
            error "coordinate $value nm is off the 5 nm grid"
        }
    }
}

proc rect {layer x0 y0 x1 y1} {
    check_grid $x0 $y0 $x1 $y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc unpaint {layer x0 y0 x1 y1} {
    check_grid $x0 $y0 $x1 $y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    erase $layer
}

proc label_at {name layer x y} {
    check_grid $x $y
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Magic takes the property in internal units (5 nm) only while units are internal.
proc abutment {x0 y0 x1 y1} {
    check_grid $x0 $y0 $x1 $y1
    units internal
    property FIXED_BBOX [list [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]]
    units default
}

# Round down to the grid
proc snap_down {value} {
    return [expr {int(floor($value / 5.0)) * 5}]
}

# Cuts of size 170 at a given pitch, centred in the span from low to high.
# The margin is kept free at both ends.
proc cut_positions {low high pitch margin} {
    set span [expr {$high - $low - 2 * $margin}]
    if {$span < 170} {
        return {}
    }
    set count [expr {($span - 170) / $pitch + 1}]
    set used [expr {($count - 1) * $pitch + 170}]
    set start [expr {$low + $margin + [snap_down [expr {($span - $used) / 2.0}]]}]
    set positions {}
    for {set index 0} {$index < $count} {incr index} {
        lappend positions [expr {$start + $index * $pitch}]
    }
    return $positions
}

proc size_token {nm} {
    set text [format "%.3f" [expr {$nm / 1000.0}]]
    set text [string trimright $text 0]
    if {[string index $text end] eq "."} {
        append text 0
    }
    return [string map {. p} $text]
}
