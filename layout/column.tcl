# ----------------------------------------------------------------------------
# column.tcl    bit column from sense amplifier to cell 0
# ----------------------------------------------------------------------------

# pin of a block placed at height y, as {layer x y}
proc column_pin {info name y} {
    lassign [dict get $info pins $name] layer x pin_y
    return [list $layer $x [expr {$pin_y + $y}]]
}

# Port on a block's metal. Magic moves a label off a spot that holds no
# paint of its own cell, so a small pad of the same layer is painted under it.
proc column_port {name layer x y} {
    draw::pad $layer $x $y 0.20
    draw::label $name $layer $x $y 1
}

# two via3 across a Metal4 rail onto a Metal3 strap
proc column_tap {x y} {
    draw::pad via3 [expr {$x - 0.21}] $y 0.20
    draw::pad via3 [expr {$x + 0.21}] $y 0.20
}

proc column_draw {spice} {
    set width    5.04
    set rows     16
    set bl_x     0.70
    set blb_x    4.34
    set gap      0.40
    set well_gap 1.80

    # Metal4 rails, clear of the Metal4 landing of the cell's qb stack. The
    # supply lane carries vddp below the array and vdda along it.
    set vss_x0   0.90
    set vss_x1   1.70
    set vdd_x0   3.50
    set vdd_x1   4.30
    set vss_x    [expr {($vss_x0 + $vss_x1) / 2.0}]
    set vdd_x    [expr {($vdd_x0 + $vdd_x1) / 2.0}]

    # ======================================================================
    # Blocks
    # ======================================================================

    set blocks {XSA sense_amp XWD write_driver XPRE precharge}
    foreach {id cell} $blocks {
        set info($id) [${cell}_draw $spice]
    }
    set cell_info [bitcell_draw $spice]
    set pitch [dict get $cell_info height]

    cellname create column
    load column
    box values 0 0 0 0

    # periphery, bottom to top
    set y 0
    set tops {}
    foreach {id cell} $blocks {
        if {$y > 0} {
            set y [expr {$y + $gap}]
        }
        getcell $cell 0 child 0 0 parent [draw::um 0] [draw::um $y]
        identify $id
        set base($id) $y
        set y [expr {$y + [dict get $info($id) height]}]
        lappend tops $y
    }

    # ======================================================================
    # Cell array
    # ======================================================================

    # Row 0 is at the top. Odd rows are flipped, so a pair shares its vss
    # edge and neighbouring pairs share their vdd edge. The end cells carry
    # their well past the array, and the array's wells on vdda must stand
    # 1.8 um (NW.b1) from the precharge's well on vddp.
    set pre_well [expr {$base(XPRE) + [dict get $info(XPRE) well_top]}]
    set gap_top [expr {$pre_well + $well_gap + [dict get $cell_info well_out] - $y}]
    set gap_top [expr {ceil($gap_top * 20 - 1e-6) / 20.0}]
    set array_y [expr {$y + $gap_top}]
    set periphery_top $y
    set array_top [expr {$array_y + $rows * $pitch}]
    lassign [dict get $cell_info pins wl] wl_layer wl_x wl_y
    for {set row 0} {$row < $rows} {incr row} {
        set slot [expr {$rows - 1 - $row}]
        set bottom [expr {$array_y + $slot * $pitch}]
        if {$row % 2 == 0} {
            getcell bitcell 0 child 0 0 parent [draw::um 0] [draw::um $bottom]
            set wordline($row) [expr {$bottom + $wl_y}]
        } else {
            getcell bitcell v child 0 0 parent [draw::um 0] [draw::um [expr {$bottom + $pitch}]]
            set wordline($row) [expr {$bottom + $pitch - $wl_y}]
        }
        identify XC$row
    }

    # ======================================================================
    # Bitlines
    # ======================================================================

    # Metal2 bridges across the gaps between blocks
    set bottoms [list {*}[lrange [lmap {id cell} $blocks {set base($id)}] 1 end] $array_y]
    foreach top $tops bottom $bottoms {
        foreach x [list $bl_x $blb_x] {
            draw::rect metal2 [expr {$x - 0.15}] $top [expr {$x + 0.15}] $bottom
        }
    }

    # ======================================================================
    # Supplies
    # ======================================================================

    # cap plate tie above cell 0, up through Metal5 to TopMetal1
    set tie_y [expr {$array_top + 0.20}]
    set top   [expr {$array_top + 1.60}]
    draw::rect metal5 [expr {$vss_x - 0.50}] $tie_y [expr {$vss_x + 0.50}] [expr {$tie_y + 1.10}]
    draw::pad via4 [expr {$vss_x - 0.21}] [expr {$tie_y + 0.20}] 0.20
    draw::pad via4 [expr {$vss_x + 0.21}] [expr {$tie_y + 0.20}] 0.20
    draw::pad via5 $vss_x [expr {$tie_y + 0.75}] 0.62
    draw::rect metal6 0 $array_top $width $top

    # vss over the whole column, the supply lane cut between the domains
    draw::rect metal4 $vss_x0 0 $vss_x1 [expr {$tie_y + 1.10}]
    draw::rect metal4 $vdd_x0 0 $vdd_x1 $periphery_top
    draw::rect metal4 $vdd_x0 [expr {$array_y - 0.25}] $vdd_x1 [expr {$array_top + 0.25}]

    # A block with supply straps that join only through the rails lists
    # them all under straps, so every one gets its tap.
    foreach {id cell} $blocks {
        foreach {net x} [list vdd $vdd_x vss $vss_x] {
            if {[dict exists $info($id) straps $net]} {
                foreach strap_y [dict get $info($id) straps $net] {
                    column_tap $x [expr {$base($id) + $strap_y}]
                }
            } elseif {[dict exists $info($id) pins $net]} {
                column_tap $x [lindex [column_pin $info($id) $net $base($id)] 2]
            }
        }
    }

    # cell edges alternate vdda (array ends) and vss
    for {set edge 0} {$edge <= $rows} {incr edge} {
        set y [expr {$array_y + $edge * $pitch}]
        if {$edge % 2 == 0} {
            column_tap $vdd_x $y
        } else {
            column_tap $vss_x $y
        }
    }

    # ======================================================================
    # Ports
    # ======================================================================

    for {set row 0} {$row < $rows} {incr row} {
        column_port wl$row $wl_layer $wl_x $wordline($row)
    }
    foreach {name id} {pre_n XPRE we XWD sae XSA din XWD dout XSA} {
        column_port $name {*}[column_pin $info($id) $name $base($id)]
    }
    set y [expr {$array_top - $pitch / 2.0}]
    column_port bl  metal2 $bl_x  $y
    column_port blb metal2 $blb_x $y
    draw::label vdda metal4 $vdd_x $y 1
    draw::label vss  metal4 $vss_x $y 1
    set y [expr {$base(XWD) + [dict get $info(XWD) height] / 2.0}]
    draw::label vddp metal4 $vdd_x $y 1

    return [dict create height $top width $width]
}

# ============================================================================
# Build
# ============================================================================

# Magic drops to its prompt on an error in a script, so the build catches
# every error and exits non-zero for make.
set layout_dir [file dirname [file normalize [info script]]]
set root       [file dirname $layout_dir]
if {[catch {
    foreach name {draw sizes bitcell sense_amp write_driver precharge} {
        source [file join $layout_dir $name.tcl]
    }
    set result [column_draw [file join $root spice]]
    file mkdir [file join $root build gds]
    gds write [file join $root build gds column.gds]
} problem]} {
    puts stderr "column.tcl: $problem"
    exit 1
}
puts [format "column: %.2f x %.2f um" [dict get $result width] [dict get $result height]]
quit -noprompt
