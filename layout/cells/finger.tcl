# FINGER GEOMETRY
# One dict per width and length, used by the nfet and pfet cells and by the frame.

proc finger_geometry {width length} {
    if {$length % 10 != 0} {
        error "finger length $length nm must be a multiple of 10 nm to centre the gate"
    }
    if {$width < 420} {
        error "finger width $width nm is below the 0.42 um of sky130_fd_pr__nfet_01v8"
    }
    set strip 550                           ;# gate edge to diffusion edge
    set margin 315                          ;# implant enclosure 125 plus half of the 380 implant space
    set diff_length [expr {2 * $strip + $length}]
    set pitch [expr {$diff_length + 2 * $margin}]
    set gate [expr {$pitch / 2}]
    set column [expr {$length / 2 + $strip - 60 - 85}]
    set diff_y0 155
    set diff_y1 [expr {$diff_y0 + $width}]

    # Source and drain contacts
    set licons [cut_positions $diff_y0 $diff_y1 340 40]
    if {[llength $licons] == 0} {
        error "finger width $width nm holds no diffusion contact"
    }
    set li_y0 [expr {[lindex $licons 0] - 80}]
    set li_y1 [expr {[lindex $licons end] + 170 + 80}]
    set mcons [cut_positions $li_y0 $li_y1 360 0]
    set sd_metal_y0 [expr {[lindex $mcons 0] - 60}]

    # Gate contact, spaced for the pfet (licon.9 with psdm.5a)
    set pc_y0 [expr {$diff_y1 + 235}]
    set pc_y1 [expr {$pc_y0 + 170}]
    set pad_half [expr {max(165, $length / 2)}]
    set pad_y0 [expr {$pc_y0 - 50}]
    set pad_y1 [expr {$pc_y1 + 50}]
    set gate_li_half 180
    set gate_metal_y0 [expr {min($pc_y0 - 60, $pc_y1 + 60 - 320)}]
    set height [expr {max($pad_y1, $pc_y1 + 60)}]

    return [dict create \
        width $width length $length strip $strip margin $margin \
        pitch $pitch height $height gate $gate \
        source [expr {$gate - $column}] drain [expr {$gate + $column}] \
        diff_x0 $margin diff_x1 [expr {$margin + $diff_length}] \
        diff_y0 $diff_y0 diff_y1 $diff_y1 \
        licons $licons li_y0 $li_y0 li_y1 $li_y1 \
        mcons $mcons sd_metal_y0 $sd_metal_y0 \
        pc_y0 $pc_y0 pc_y1 $pc_y1 pad_half $pad_half pad_y0 $pad_y0 pad_y1 $pad_y1 \
        gate_li_half $gate_li_half gate_metal_y0 $gate_metal_y0]
}

proc finger_name {type width length} {
    return "${type}_w[size_token $width]_l[size_token $length]"
}

# FINGER DRAWING
# Paints one finger with its abutment box lower-left at (x, y).

proc draw_finger {type geometry x y} {
    dict with geometry {}
    if {$type eq "nfet"} {
        set diff ndiff
        set contact ndc
    } elseif {$type eq "pfet"} {
        set diff pdiff
        set contact pdc
    } else {
        error "unknown finger type $type"
    }

    # Well
    if {$type eq "pfet"} {
        rect nwell [expr {$x - 180}] [expr {$y - 180}] [expr {$x + $pitch + 180}] [expr {$y + $height + 180}]
    }

    # Diffusion and gate
    rect $diff [expr {$x + $diff_x0}] [expr {$y + $diff_y0}] [expr {$x + $diff_x1}] [expr {$y + $diff_y1}]
    set half [expr {$length / 2}]
    rect poly [expr {$x + $gate - $half}] [expr {$y + $diff_y0 - 130}] [expr {$x + $gate + $half}] [expr {$y + $pad_y0}]
    rect poly [expr {$x + $gate - $pad_half}] [expr {$y + $pad_y0}] [expr {$x + $gate + $pad_half}] [expr {$y + $pad_y1}]

    # Source and drain columns
    foreach column [list $source $drain] {
        set cx [expr {$x + $column}]
        foreach cy $licons {
            rect $contact [expr {$cx - 85}] [expr {$y + $cy}] [expr {$cx + 85}] [expr {$y + $cy + 170}]
        }
        rect locali [expr {$cx - 85}] [expr {$y + $li_y0}] [expr {$cx + 85}] [expr {$y + $li_y1}]
        foreach cy $mcons {
            rect mcon [expr {$cx - 85}] [expr {$y + $cy}] [expr {$cx + 85}] [expr {$y + $cy + 170}]
        }
        rect metal1 [expr {$cx - 130}] [expr {$y + $sd_metal_y0}] [expr {$cx + 130}] [expr {$y + $height}]
    }

    # Gate contact
    set gx [expr {$x + $gate}]
    rect pc [expr {$gx - 85}] [expr {$y + $pc_y0}] [expr {$gx + 85}] [expr {$y + $pc_y1}]
    rect locali [expr {$gx - $gate_li_half}] [expr {$y + $pc_y0}] [expr {$gx + $gate_li_half}] [expr {$y + $pc_y1}]
    rect mcon [expr {$gx - 85}] [expr {$y + $pc_y0}] [expr {$gx + 85}] [expr {$y + $pc_y1}]
    rect metal1 [expr {$gx - 130}] [expr {$y + $gate_metal_y0}] [expr {$gx + 130}] [expr {$y + $height}]
}

proc label_finger {geometry} {
    dict with geometry {}
    set ly [expr {$height - 20}]
    label_at S metal1 $source $ly
    label_at G metal1 $gate $ly
    label_at D metal1 $drain $ly
}
