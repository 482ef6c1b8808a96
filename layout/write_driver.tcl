# ----------------------------------------------------------------------------
# write_driver.tcl    cross-coupled NMOS write driver layout
# ----------------------------------------------------------------------------

namespace eval write_driver {}

# contact pitch along a two-finger strip
proc write_driver::pitch {l} {
    return [expr {$l + 0.38}]
}

# Poly contact with a landscape Metal1 pad, which keeps the pad clear of
# contact columns above and below it.
proc write_driver::gate_contact {x y} {
    draw::pad poly     $x $y 0.30
    draw::pad polycont $x $y 0.16
    draw::pad metal1   $x $y 0.36 0.26
}

# Devices drawn as one two-finger strip, or mirrored, must agree in size.
# A slip between them stops the build instead of drawing the wrong device.
proc write_driver::same_size {devices first second} {
    foreach key {w l} {
        if {[device_size $devices $first $key] != [device_size $devices $second $key]} {
            error "$first and $second must match in $key"
        }
    }
}

proc write_driver_draw {spice_dir} {
    set devices [spice_devices [file join $spice_dir write_driver.spice] write_driver]
    foreach name {XNI XPI XNBL XNBLE XNBB XNBBE XNXL XNXB XNF} {
        set w($name) [device_size $devices $name w]
        set l($name) [device_size $devices $name l]
    }
    write_driver::same_size $devices XNBL XNBLE
    write_driver::same_size $devices XNBB XNBBE
    write_driver::same_size $devices XNXL XNXB
    write_driver::same_size $devices XNBL XNBB

    # ========================================================================
    # Floor plan
    # ========================================================================

    set width   5.04
    set mid_x   [expr {$width / 2.0}]
    set bl_x    0.70
    set blb_x   4.34
    set tap_x0  0.40
    set tap_x1  [expr {$width - 0.40}]
    set via_x   {1.60 3.44}

    # stacks and foot share their lower edge above the we poly bar
    set ptap_y   0.45
    set bar_y    1.14
    set row_y    1.40
    set stack_y  [expr {$row_y + $w(XNBL) / 2.0}]
    set stack_top [expr {$row_y + $w(XNBL)}]
    set foot_w   [expr {$w(XNF) / 2.0}]
    set foot_y   [expr {$row_y + $foot_w / 2.0}]
    set data_y   [expr {$stack_top + 0.28}]

    # cross-coupled pair, gates taken out below and above
    set low_y    [expr {ceil(max($foot_y + $foot_w / 2.0 + 0.51, $stack_y + 0.50) * 20) / 20.0}]
    set pair_y   [expr {$low_y + max(0.50, 0.22 + $w(XNXL) / 2.0)}]
    set high_y   [expr {2 * $pair_y - $low_y}]

    # inverter, nmos below the well edge
    set ni_y     [expr {$high_y + 0.50 + max($w(XNI), 0.30) / 2.0}]
    set ni_top   [expr {$ni_y + max($w(XNI), 0.30) / 2.0}]
    set well_y   [expr {$ni_top + 0.35}]
    set pi_y     [expr {$well_y + 0.31 + 0.10 + max($w(XPI), 0.30) / 2.0}]
    set pi_top   [expr {$pi_y + max($w(XPI), 0.30) / 2.0}]
    set din_y    [expr {($ni_top + $pi_y - max($w(XPI), 0.30) / 2.0) / 2.0}]
    set ntap_y   [expr {$pi_top + 0.55 + 0.15}]
    set height   [expr {ceil(($ntap_y + 0.15 + 0.24 + 0.40) * 20) / 20.0}]

    # strip centres, bitline contacts outermost
    set stack_p  [write_driver::pitch $l(XNBL)]
    set pair_p   [write_driver::pitch $l(XNXL)]
    set foot_p   [write_driver::pitch $l(XNF)]
    set left_x   [expr {0.48 + $stack_p}]
    set right_x  [expr {$width - $left_x}]
    set gate_in  [expr {$stack_p / 2.0}]

    cellname create write_driver
    load write_driver

    # ========================================================================
    # Devices
    # ========================================================================

    draw::mos XNBL  sg13_lv_nmos $w(XNBL) $l(XNBL) $left_x  $stack_y 0 {nf 2}
    draw::mos XNBB  sg13_lv_nmos $w(XNBB) $l(XNBB) $right_x $stack_y 0 {nf 2}
    # The foot device is split into two fingers around one foot contact,
    # which keeps it as narrow as the pair above it.
    draw::mos XNF   sg13_lv_nmos $foot_w  $l(XNF)  $mid_x   $foot_y  0 {nf 2}
    draw::mos XNXL  sg13_lv_nmos $w(XNXL) $l(XNXL) $mid_x   $pair_y  0 {nf 2}
    draw::mos XNI   sg13_lv_nmos $w(XNI)  $l(XNI)  $mid_x   $ni_y
    draw::mos XPI   sg13_lv_pmos $w(XPI)  $l(XPI)  $mid_x   $pi_y

    # ========================================================================
    # Well, ties and supply straps
    # ========================================================================

    draw::rect nwell 0 $well_y $width [expr {$height - 0.40}]

    draw::rect psd    $tap_x0 [expr {$ptap_y - 0.15}] $tap_x1 [expr {$ptap_y + 0.15}]
    draw::rect psc    [expr {$tap_x0 + 0.10}] [expr {$ptap_y - 0.08}] \
                      [expr {$tap_x1 - 0.10}] [expr {$ptap_y + 0.08}]
    draw::rect metal1 $tap_x0 [expr {$ptap_y - 0.15}] $tap_x1 [expr {$ptap_y + 0.15}]

    draw::rect nsd    $tap_x0 [expr {$ntap_y - 0.15}] $tap_x1 [expr {$ntap_y + 0.15}]
    draw::rect nsc    [expr {$tap_x0 + 0.10}] [expr {$ntap_y - 0.08}] \
                      [expr {$tap_x1 - 0.10}] [expr {$ntap_y + 0.08}]
    draw::rect metal1 $tap_x0 [expr {$ntap_y - 0.15}] $tap_x1 [expr {$ntap_y + 0.15}]

    draw::rect metal3 0 [expr {$ptap_y - 0.25}] $width [expr {$ptap_y + 0.25}]
    draw::rect metal3 0 [expr {$ntap_y - 0.25}] $width [expr {$ntap_y + 0.25}]
    foreach x $via_x {
        draw::stack $x $ptap_y 1 3
        draw::stack $x $ntap_y 1 3
    }

    # stack and foot sources down to the substrate tie
    set sources [list [expr {$left_x + $stack_p}] [expr {$right_x - $stack_p}] \
        [expr {$mid_x - $foot_p}] [expr {$mid_x + $foot_p}]]
    set tops [list $stack_y $stack_y $foot_y $foot_y]
    foreach x $sources top $tops {
        draw::rect metal1 [expr {$x - 0.13}] $ptap_y [expr {$x + 0.13}] $top
    }

    # ========================================================================
    # Bitline stacks
    # ========================================================================

    draw::rect metal2 [expr {$bl_x - 0.15}] 0 [expr {$bl_x + 0.15}] $height
    draw::rect metal2 [expr {$blb_x - 0.15}] 0 [expr {$blb_x + 0.15}] $height

    # outer drains join the bitlines through a short Metal2 tab
    set x [expr {$left_x - $stack_p}]
    draw::pad via1 $x $stack_y 0.20
    draw::rect metal2 [expr {$x - 0.145}] [expr {$stack_y - 0.15}] $bl_x [expr {$stack_y + 0.15}]
    set x [expr {$right_x + $stack_p}]
    draw::pad via1 $x $stack_y 0.20
    draw::rect metal2 $blb_x [expr {$stack_y - 0.15}] [expr {$x + 0.145}] [expr {$stack_y + 0.15}]

    # data gates out above the stacks
    set data_left  [expr {$left_x - $gate_in}]
    set data_right [expr {$right_x + $gate_in}]
    set half [expr {$l(XNBL) / 2.0}]
    foreach x [list $data_left $data_right] {
        draw::rect poly [expr {$x - $half}] [expr {$stack_top - 0.01}] [expr {$x + $half}] $data_y
        write_driver::gate_contact $x $data_y
    }

    # ========================================================================
    # Write enable
    # ========================================================================

    # one poly bar under the stacks and the foot carries we to all four gates
    set gates [list [expr {$left_x + $gate_in}] [expr {$right_x - $gate_in}] \
        [expr {$mid_x - $foot_p / 2.0}] [expr {$mid_x + $foot_p / 2.0}]]
    set half [expr {min($l(XNBLE), $l(XNF)) / 2.0}]
    foreach x $gates {
        draw::rect poly [expr {$x - $half}] [expr {$bar_y - $half}] [expr {$x + $half}] [expr {$row_y + 0.01}]
    }
    draw::rect poly [expr {[lindex $gates 0] - $half}] [expr {$bar_y - $half}] \
        [expr {[lindex $gates 1] + $half}] [expr {$bar_y + $half}]
    set x [expr {$foot_p / 2.0 + $half}]
    draw::rect poly [expr {$mid_x - $x}] [expr {$bar_y - 0.15}] [expr {$mid_x + $x}] [expr {$bar_y + 0.15}]
    write_driver::gate_contact $mid_x $bar_y
    draw::stack $mid_x $bar_y 1 3
    draw::rect metal3 0 [expr {$bar_y - 0.20}] $width [expr {$bar_y + 0.20}]

    # ========================================================================
    # Cross-coupled pair
    # ========================================================================

    # foot up from the foot devices to the pair
    draw::rect metal1 [expr {$mid_x - 0.13}] $foot_y [expr {$mid_x + 0.13}] $pair_y

    # drains to the bitlines on Metal2
    set x [expr {$mid_x - $pair_p}]
    draw::pad via1 $x $pair_y 0.20
    draw::rect metal2 $bl_x [expr {$pair_y - 0.14}] [expr {$x + 0.145}] [expr {$pair_y + 0.14}]
    set x [expr {$mid_x + $pair_p}]
    draw::pad via1 $x $pair_y 0.20
    draw::rect metal2 [expr {$x - 0.145}] [expr {$pair_y - 0.14}] $blb_x [expr {$pair_y + 0.14}]

    # Each gate leaves on its own side and turns outwards before its contact,
    # so that it clears the foot wire and the other gate.
    set half [expr {$l(XNXL) / 2.0}]
    set pair_edge [expr {$w(XNXL) / 2.0 - 0.01}]
    set x [expr {$mid_x - $pair_p / 2.0}]
    set cross_low [expr {$mid_x - 0.52}]
    draw::rect poly [expr {$x - $half}] [expr {$low_y - $half}] [expr {$x + $half}] [expr {$pair_y - $pair_edge}]
    draw::rect poly $cross_low [expr {$low_y - 0.15}] [expr {$x + $half}] [expr {$low_y + 0.15}]
    write_driver::gate_contact $cross_low $low_y
    draw::pad via1 $cross_low $low_y 0.20
    draw::rect metal2 [expr {$cross_low - 0.15}] [expr {$low_y - 0.14}] $blb_x [expr {$low_y + 0.14}]

    set x [expr {$mid_x + $pair_p / 2.0}]
    set cross_high [expr {$mid_x + 0.52}]
    draw::rect poly [expr {$x - $half}] [expr {$pair_y + $pair_edge}] [expr {$x + $half}] [expr {$high_y + $half}]
    draw::rect poly [expr {$x - $half}] [expr {$high_y - 0.15}] $cross_high [expr {$high_y + 0.15}]
    write_driver::gate_contact $cross_high $high_y
    draw::pad via1 $cross_high $high_y 0.20
    draw::rect metal2 $bl_x [expr {$high_y - 0.14}] [expr {$cross_high + 0.15}] [expr {$high_y + 0.14}]

    # ========================================================================
    # Data inverter
    # ========================================================================

    set ni_reach [expr {$l(XNI) / 2.0 + 0.19}]
    set pi_reach [expr {$l(XPI) / 2.0 + 0.19}]

    # shared gate, taken out to the right between the devices
    set half [expr {min($l(XNI), $l(XPI)) / 2.0}]
    set din_x [expr {$mid_x + 0.58}]
    draw::rect poly [expr {$mid_x - $half}] $ni_top [expr {$mid_x + $half}] \
        [expr {$pi_y - max($w(XPI), 0.30) / 2.0}]
    draw::rect poly $mid_x [expr {$din_y - $half}] $din_x [expr {$din_y + $half}]
    write_driver::gate_contact $din_x $din_y

    # din across to the right stack and to its pad
    set pad_x [expr {$din_x + 0.60}]
    draw::rect metal1 $din_x [expr {$din_y - 0.13}] [expr {$data_right + 0.13}] [expr {$din_y + 0.13}]
    draw::rect metal1 [expr {$data_right - 0.13}] $data_y [expr {$data_right + 0.13}] [expr {$din_y + 0.13}]
    draw::pad via1 $pad_x $din_y 0.20
    draw::pad metal2 $pad_x $din_y 0.40

    # din_n from both drains across to the left stack
    set x [expr {$mid_x - $ni_reach}]
    draw::rect metal1 [expr {$x - 0.13}] [expr {$ni_y - 0.15}] [expr {$x + 0.13}] [expr {$pi_y + 0.15}]
    draw::rect metal1 [expr {$data_left - 0.13}] [expr {$din_y - 0.13}] [expr {$x + 0.13}] [expr {$din_y + 0.13}]
    draw::rect metal1 [expr {$data_left - 0.13}] $data_y [expr {$data_left + 0.13}] [expr {$din_y + 0.13}]

    # nmos source over to the right stack source, pmos source up to the well tie
    set x [expr {$mid_x + $ni_reach}]
    set source_x [lindex $sources 1]
    draw::pad metal1 $x $ni_y 0.30
    draw::rect metal1 [expr {$x - 0.15}] [expr {$ni_y - 0.13}] [expr {$source_x + 0.13}] [expr {$ni_y + 0.13}]
    draw::rect metal1 [expr {$source_x - 0.13}] $stack_y [expr {$source_x + 0.13}] [expr {$ni_y + 0.13}]
    set x [expr {$mid_x + $pi_reach}]
    draw::rect metal1 [expr {$x - 0.13}] [expr {$pi_y - 0.15}] [expr {$x + 0.13}] $ntap_y

    # ========================================================================
    # Ports
    # ========================================================================

    set pins [dict create \
        bl  [list metal2 $bl_x  [expr {$height / 2.0}]] \
        blb [list metal2 $blb_x [expr {$height / 2.0}]] \
        din [list metal2 $pad_x [expr {$din_y + 0.15}]] \
        we  [list metal3 1.20 $bar_y] \
        vdd [list metal3 1.20 $ntap_y] \
        vss [list metal3 1.20 $ptap_y]]
    dict for {name pin} $pins {
        lassign $pin layer x y
        set y [expr {round($y * 1000) / 1000.0}]
        dict set pins $name [list $layer $x $y]
        draw::label $name $layer $x $y 1
    }

    return [dict create height $height pins $pins]
}
