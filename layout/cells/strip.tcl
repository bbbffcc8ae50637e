# TAP STRIP
# A segment of one finger pitch. Tap, li and the met1 rail run edge to edge,
# so segments abutted in x merge into one strip.

proc strip_geometry {finger} {
    set pitch [dict get $finger pitch]
    set tap_y0 30
    set tap_y1 200
    set height [expr {$tap_y1 + 270 - [dict get $finger diff_y0]}]
    set licons [cut_positions 0 $pitch 340 120]
    set mcons [cut_positions 0 $pitch 360 95]
    return [dict create pitch $pitch height $height tap_y0 $tap_y0 tap_y1 $tap_y1 \
        rail_y0 0 rail_y1 230 licons $licons mcons $mcons]
}

proc strip_name {type} {
    return "${type}_strip"
}

proc draw_strip {type geometry x y} {
    dict with geometry {}
    if {$type eq "ptap"} {
        set tap psd
        set contact psc
    } elseif {$type eq "ntap"} {
        set tap nsd
        set contact nsc
        # The well rises past the box to reach the 0.84 nwell width, inside the pfet's own well
        set well_top [expr {max($height + 180, -180 + 840)}]
        rect nwell [expr {$x - 180}] [expr {$y - 180}] [expr {$x + $pitch + 180}] [expr {$y + $well_top}]
    } else {
        error "unknown strip type $type"
    }
    rect $tap $x [expr {$y + $tap_y0}] [expr {$x + $pitch}] [expr {$y + $tap_y1}]
    foreach cx $licons {
        rect $contact [expr {$x + $cx}] [expr {$y + $tap_y0}] [expr {$x + $cx + 170}] [expr {$y + $tap_y1}]
    }
    rect locali $x [expr {$y + $tap_y0}] [expr {$x + $pitch}] [expr {$y + $tap_y1}]
    foreach cx $mcons {
        rect mcon [expr {$x + $cx}] [expr {$y + $tap_y0}] [expr {$x + $cx + 170}] [expr {$y + $tap_y1}]
    }
    rect metal1 $x [expr {$y + $rail_y0}] [expr {$x + $pitch}] [expr {$y + $rail_y1}]
}

proc label_strip {geometry} {
    dict with geometry {}
    label_at B metal1 [expr {$pitch / 2}] [expr {($rail_y0 + $tap_y0) / 2}]
}
