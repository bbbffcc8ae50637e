# DEEP N-WELL FRAME
# Origin at the lower-left of the pfet bay. The nfet bay sits to its right in
# an isolated p-well, with a p-tap ring around it, and an n-well ring with an
# n-tap ring runs around both bays over the deep n-well edge.

proc frame_geometry {finger pfets nfets} {
    if {$pfets < 1 || $nfets < 1} {
        error "frame bays need at least one finger each, got $pfets and $nfets"
    }
    dict with finger {}
    set band 170

    # Bay gap from psdm.1, the nwell hole edge and diff/tap.9
    set gap_psdm [expr {380 + 565 - $margin - $margin + 125}]
    set gap_hole [expr {180 + 130 + $band + 270 - $margin}]
    set gap_ndiff [expr {180 + 340 - $margin}]
    set bay_gap [expr {max($gap_psdm, $gap_hole, $gap_ndiff)}]
    set pfet_bay_x1 [expr {$pfets * $pitch}]
    set nfet_bay_x0 [expr {$pfet_bay_x1 + $bay_gap}]
    set nfet_bay_x1 [expr {$nfet_bay_x0 + $nfets * $pitch}]

    # P-tap ring, 0.27 from the finger diffusion. The gate contact keeps
    # 0.235 from it, since Magic counts the p-tap as p-diffusion (licon.9 + psdm.5a).
    set ptap_x0 [expr {$nfet_bay_x0 + $margin - 270 - $band}]
    set ptap_x1 [expr {$nfet_bay_x1 - $margin + 270 + $band}]
    set ptap_y0 [expr {$diff_y0 - 270 - $band}]
    set ptap_top [expr {max($pc_y1 + 235, $pc_y1 + 170, $pad_y1 + 75)}]
    set ptap_y1 [expr {$ptap_top + $band}]

    # Isolated p-well and deep n-well
    set hole_x0 [expr {$ptap_x0 - 130}]
    set hole_x1 [expr {$ptap_x1 + 130}]
    set hole_y0 [expr {$ptap_y0 - 130}]
    set hole_y1 [expr {$ptap_y1 + 130}]
    set box_x0 [expr {min($margin - 270 - 180 - $band, $source - 85 - 170 - 180 - $band, -180)}]
    set dnwell_x0 [expr {$box_x0 + 400}]
    set dnwell_x1 [expr {$hole_x1 + 1030}]
    set dnwell_y0 [expr {$hole_y0 - 1030}]
    set dnwell_y1 [expr {$hole_y1 + 1030}]
    if {$hole_x0 - $dnwell_x0 < 1030} {
        error "pfet bay too narrow to keep the nwell hole 1.03 um inside the deep n-well"
    }
    set box_x1 [expr {$dnwell_x1 + 400}]
    set box_y0 [expr {$dnwell_y0 - 400}]
    set box_y1 [expr {$dnwell_y1 + 400}]

    # N-tap ring, 0.18 inside the outer n-well edge
    set ntap_x0 [expr {$box_x0 + 180}]
    set ntap_x1 [expr {$box_x1 - 180}]
    set ntap_y0 [expr {$box_y0 + 180}]
    set ntap_y1 [expr {$box_y1 - 180}]

    return [dict create pitch $pitch bay_gap $bay_gap \
        pfet_bay_x0 0 pfet_bay_x1 $pfet_bay_x1 nfet_bay_x0 $nfet_bay_x0 nfet_bay_x1 $nfet_bay_x1 \
        bay_y0 0 bay_y1 $height band $band \
        ptap [list $ptap_x0 $ptap_y0 $ptap_x1 $ptap_y1] \
        ntap [list $ntap_x0 $ntap_y0 $ntap_x1 $ntap_y1] \
        hole [list $hole_x0 $hole_y0 $hole_x1 $hole_y1] \
        dnwell [list $dnwell_x0 $dnwell_y0 $dnwell_x1 $dnwell_y1] \
        box [list $box_x0 $box_y0 $box_x1 $box_y1] \
        pw_pad [list [expr {$ptap_x0 + $band / 2}] [expr {$ptap_y1 - $band / 2}]] \
        nw_pad [list [expr {$ntap_x1 - $band / 2}] [expr {$ntap_y1 - $band / 2}]]]
}

# Closed tap loop of one band width with li on top. Corner squares carry no
# licon, since licon.7 wants 0.12 of tap on both sides in one direction.
proc draw_tap_ring {tap contact outline band} {
    lassign $outline x0 y0 x1 y1
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $band}]] \
        [list $x0 [expr {$y1 - $band}] $x1 $y1] \
        [list $x0 [expr {$y0 + $band}] [expr {$x0 + $band}] [expr {$y1 - $band}]] \
        [list [expr {$x1 - $band}] [expr {$y0 + $band}] $x1 [expr {$y1 - $band}]]]
    foreach side $sides {
        rect $tap {*}$side
    }
    foreach cx [cut_positions $x0 $x1 340 120] {
        rect $contact $cx $y0 [expr {$cx + 170}] [expr {$y0 + 170}]
        rect $contact $cx [expr {$y1 - 170}] [expr {$cx + 170}] $y1
    }
    foreach cy [cut_positions $y0 $y1 340 340] {
        rect $contact $x0 $cy [expr {$x0 + 170}] [expr {$cy + 170}]
        rect $contact [expr {$x1 - 170}] $cy $x1 [expr {$cy + 170}]
    }
    foreach side $sides {
        rect locali {*}$side
    }
}

proc draw_pad {name centre} {
    lassign $centre cx cy
    rect mcon [expr {$cx - 85}] [expr {$cy - 85}] [expr {$cx + 85}] [expr {$cy + 85}]
    rect metal1 [expr {$cx - 160}] [expr {$cy - 160}] [expr {$cx + 160}] [expr {$cy + 160}]
    label_at $name metal1 $cx [expr {$cy + 120}]
}

proc draw_frame {geometry} {
    dict with geometry {}

    # Wells
    rect nwell {*}$box
    unpaint nwell {*}$hole
    rect pwell {*}$hole
    rect dnwell {*}$dnwell

    # Rings and their pads
    draw_tap_ring nsd nsc $ntap $band
    draw_tap_ring psd psc $ptap $band
    draw_pad NW $nw_pad
    draw_pad PW $pw_pad
}
