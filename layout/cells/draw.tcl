set cell_dir [file dirname [file normalize [info script]]]
foreach part {shapes finger strip frame} {
    source [file join $cell_dir $part.tcl]
}

proc read_params {} {
    global env
    if {![info exists env(BORLET_CELL_PARAMS)]} {
        error "BORLET_CELL_PARAMS is not set"
    }
    set path $env(BORLET_CELL_PARAMS)
    if {![file readable $path]} {
        error "parameter file $path is not readable"
    }
    set reader [interp create -safe]
    set handle [open $path]
    set script [read $handle]
    close $handle
    $reader eval $script
    set params [dict create]
    foreach name {finger_w finger_lengths frame_pfets frame_nfets} {
        if {![$reader eval [list info exists $name]]} {
            error "parameter $name missing from $path"
        }
        dict set params $name [$reader eval [list set $name]]
    }
    interp delete $reader
    foreach name {frame_pfets frame_nfets} {
        if {![string is integer -strict [dict get $params $name]]} {
            error "parameter $name must be an integer"
        }
    }
    if {[llength [dict get $params finger_lengths]] == 0} {
        error "finger_lengths is empty"
    }
    return $params
}

proc finish_cell {name box outdir} {
    abutment {*}$box
    set path [file join $outdir $name.gds]
    file delete $path
    gds write $path
    if {![file exists $path]} {
        error "Magic wrote no $path"
    }
    puts "wrote $path"
}

proc toml_list {values} {
    set items {}
    foreach value $values {
        lappend items [format "%.3f" [expr {$value / 1000.0}]]
    }
    return "\[[join $items {, }]\]"
}

proc toml_um {value} {
    return [format "%.3f" [expr {$value / 1000.0}]]
}

proc ceil5 {value} {
    return [expr {int(ceil($value / 5.0 - 1e-9)) * 5}]
}

proc main {} {
    global env
    set params [read_params]
    set outdir build/cells
    if {[info exists env(BORLET_CELL_OUTDIR)]} {
        set outdir $env(BORLET_CELL_OUTDIR)
    }
    file mkdir $outdir
    set width [nm_from_um [dict get $params finger_w]]
    set pfets [dict get $params frame_pfets]
    set nfets [dict get $params frame_nfets]
    set toml {}

    # FINGERS AND STRIPS
    set strip_pitches {}
    set first 1
    foreach length_um [dict get $params finger_lengths] {
        set length [nm_from_um $length_um]
        set finger [finger_geometry $width $length]
        set pitch [dict get $finger pitch]
        set height [dict get $finger height]
        if {$first} {
            set base_finger $finger
        }

        foreach type {nfet pfet} {
            set name [finger_name $type $width $length]
            load $name
            draw_finger $type $finger 0 0
            label_finger $finger
            finish_cell $name [list 0 0 $pitch $height] $outdir
            append toml "\n\[\[finger\]\]\n"
            append toml "name = \"$name\"\ntype = \"$type\"\n"
            append toml "w = [toml_um $width]\nl = [toml_um $length]\n"
            append toml "pitch = [toml_um $pitch]\nheight = [toml_um $height]\n"
            append toml "columns = [toml_list [list [dict get $finger source] [dict get $finger gate] [dict get $finger drain]]]\n"
            append toml "stub_width = 0.260\nsd_length = [toml_um [dict get $finger strip]]\n"
            append toml "diffusion = [toml_list [list [dict get $finger diff_x0] [dict get $finger diff_y0] [dict get $finger diff_x1] [dict get $finger diff_y1]]]\n"
        }

        if {[lsearch -exact $strip_pitches $pitch] < 0} {
            lappend strip_pitches $pitch
            set strip [strip_geometry $finger]
            foreach type {ptap ntap} {
                set name [strip_name $type]
                if {!$first} {
                    append name _l[size_token $length]
                }
                load $name
                draw_strip $type $strip 0 0
                label_strip $strip
                finish_cell $name [list 0 0 $pitch [dict get $strip height]] $outdir
                append toml "\n\[\[strip\]\]\n"
                append toml "name = \"$name\"\ntype = \"$type\"\n"
                append toml "pitch = [toml_um $pitch]\nheight = [toml_um [dict get $strip height]]\n"
                append toml "rail = [toml_list [list [dict get $strip rail_y0] [dict get $strip rail_y1]]]\n"
            }
        }
        set first 0
    }

    # FRAME
    set frame [frame_geometry $base_finger $pfets $nfets]
    load dnw_frame
    draw_frame $frame
    finish_cell dnw_frame [dict get $frame box] $outdir

    lassign [dict get $frame box] box_x0 box_y0 box_x1 box_y1
    lassign [dict get $frame hole] hole_x0 hole_y0 hole_x1 hole_y1
    append toml "\n\[frame\]\nname = \"dnw_frame\"\n"
    append toml "pfets = $pfets\nnfets = $nfets\npitch = [toml_um [dict get $frame pitch]]\n"
    append toml "bay_gap = [toml_um [dict get $frame bay_gap]]\n"
    append toml "pfet_bay = [toml_list [list 0 0]]\n"
    append toml "nfet_bay = [toml_list [list [dict get $frame nfet_bay_x0] 0]]\n"
    append toml "bay_height = [toml_um [dict get $frame bay_y1]]\n"
    append toml "box = [toml_list [dict get $frame box]]\n"
    append toml "dnwell = [toml_list [dict get $frame dnwell]]\n"
    append toml "pwell = [toml_list [dict get $frame hole]]\n"
    append toml "ptap_ring = [toml_list [dict get $frame ptap]]\n"
    append toml "ntap_ring = [toml_list [dict get $frame ntap]]\n"
    append toml "ring_band = [toml_um [dict get $frame band]]\n"
    append toml "nwell_ring = [toml_um [expr {$box_x1 - $hole_x1}]]\n"
    append toml "pw_pad = [toml_list [dict get $frame pw_pad]]\n"
    append toml "nw_pad = [toml_list [dict get $frame nw_pad]]\n"

    # KEEP-OUTS AND SECTION SPACING
    # Distances between abutment boxes in x, for cells beside the frame at any height.
    set margin [dict get $base_finger margin]
    set strip [strip_geometry $base_finger]
    set frame_nfet [expr {max(340 - $margin, 380 - ($margin - 125) - (180 - 125))}]
    set frame_ptap 130
    set frame_vdd_nwell [expr {4500 - 400}]
    set rise [expr {[dict get $strip height] + [dict get $base_finger diff_y0] - 125 - ([dict get $strip tap_y1] + 125)}]
    set implant_reach 380
    if {$rise < 380} {
        set implant_reach [expr {sqrt(380.0 * 380.0 - $rise * $rise)}]
    }
    set vdd_to_substrate [expr {max(180 + 130, 180 + 340 - $margin, [ceil5 [expr {$implant_reach - ($margin - 125) + 125}]])}]
    append toml "\n\[keepout\]\n"
    append toml "frame_to_vdd_nwell = [toml_um $frame_vdd_nwell]\n"
    append toml "frame_to_vdd_cell = [toml_um [expr {$frame_vdd_nwell + 180}]]\n"
    append toml "frame_to_substrate_nfet = [toml_um $frame_nfet]\n"
    append toml "frame_to_ptap_strip = [toml_um $frame_ptap]\n"
    append toml "vdd_to_substrate = [toml_um $vdd_to_substrate]\n"
    append toml "substrate_to_frame = [toml_um [expr {max($frame_nfet, $frame_ptap)}]]\n"

    set handle [open [file join $outdir cells.toml] w]
    puts -nonewline $handle "# Generated by layout/cells/draw.tcl.\n$toml"
    close $handle
}

if {[catch main message]} {
    puts stderr "draw.tcl: $message"
    exit 1
}
puts "draw.tcl: all cells written"
exit 0
