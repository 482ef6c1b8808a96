# ----------------------------------------------------------------------------
# precharge.tcl    bitline precharge and equaliser layout
# ----------------------------------------------------------------------------

namespace eval precharge {}

# source or drain contact offset from the gate centre
proc precharge::reach {l} {
    return [expr {$l / 2.0 + 0.19}]
}

proc precharge_draw {spice_dir} {
    set devices [spice_devices [file join $spice_dir precharge.spice] precharge]
    foreach name {XPBL XPBLB XPEQ} {
        set w($name) [device_size $devices $name w]
        set l($name) [device_size $devices $name l]
    }

    # ========================================================================
    # Floor plan
    # ========================================================================

    set width   5.04
    set mid_x   [expr {$width / 2.0}]
    set bl_x    0.70
    set blb_x   4.34
    set tap_x0  0.40
    set tap_x1  [expr {$width - 0.40}]
    set via_x   {1.80 3.24}

    set ptap_y  0.50
    set well_y  0.95
    set ntap_y  1.35
    set pull_y  [expr {1.70 + max($w(XPBL), $w(XPBLB)) / 2.0 + 0.30}]
    set pull_top [expr {$pull_y + max($w(XPBL), $w(XPBLB)) / 2.0}]
    set gate_y  [expr {$pull_top + 0.22}]
    set eq_y    [expr {$gate_y + 0.50}]
    set eq_top  [expr {$eq_y + max($w(XPEQ), 0.30) / 2.0}]
    set height  [expr {ceil(($eq_top + 0.31 + 0.40) * 20) / 20.0}]

    # pull-ups centred so that their drains sit under the bitlines
    set bl_reach  [precharge::reach $l(XPBL)]
    set blb_reach [precharge::reach $l(XPBLB)]
    set eq_reach  [precharge::reach $l(XPEQ)]
    set pbl_x     [expr {$bl_x + $bl_reach}]
    set pblb_x    [expr {$blb_x - $blb_reach}]

    cellname create precharge
    load precharge

    # ========================================================================
    # Devices
    # ========================================================================

    draw::mos XPBL  sg13_lv_pmos $w(XPBL)  $l(XPBL)  $pbl_x  $pull_y
    draw::mos XPBLB sg13_lv_pmos $w(XPBLB) $l(XPBLB) $pblb_x $pull_y
    draw::mos XPEQ  sg13_lv_pmos $w(XPEQ)  $l(XPEQ)  $mid_x  $eq_y

    # ========================================================================
    # Well, ties and supply straps
    # ========================================================================

    set well_top [expr {$height - 0.40}]
    draw::rect nwell 0 $well_y $width $well_top

    draw::rect psd    $tap_x0 [expr {$ptap_y - 0.15}] $tap_x1 [expr {$ptap_y + 0.15}]
    draw::rect psc    [expr {$tap_x0 + 0.10}] [expr {$ptap_y - 0.08}] \
                      [expr {$tap_x1 - 0.10}] [expr {$ptap_y + 0.08}]
    draw::rect metal1 $tap_x0 [expr {$ptap_y - 0.13}] $tap_x1 [expr {$ptap_y + 0.13}]

    draw::rect nsd    $tap_x0 [expr {$ntap_y - 0.15}] $tap_x1 [expr {$ntap_y + 0.15}]
    draw::rect nsc    [expr {$tap_x0 + 0.10}] [expr {$ntap_y - 0.08}] \
                      [expr {$tap_x1 - 0.10}] [expr {$ntap_y + 0.08}]
    draw::rect metal1 $tap_x0 [expr {$ntap_y - 0.13}] $tap_x1 [expr {$ntap_y + 0.13}]

    draw::rect metal3 0 [expr {$ptap_y - 0.25}] $width [expr {$ptap_y + 0.25}]
    draw::rect metal3 0 [expr {$ntap_y - 0.25}] $width [expr {$ntap_y + 0.25}]
    foreach x $via_x {
        draw::stack $x $ptap_y 1 3
        draw::stack $x $ntap_y 1 3
    }

    # pull-up sources down to the well tie
    foreach x [list [expr {$pbl_x + $bl_reach}] [expr {$pblb_x - $blb_reach}]] {
        draw::rect metal1 [expr {$x - 0.13}] $ntap_y [expr {$x + 0.13}] \
            [expr {$pull_y + max($w(XPBL), 0.30) / 2.0 - 0.07}]
    }

    # ========================================================================
    # Bitlines
    # ========================================================================

    draw::rect metal2 [expr {$bl_x - 0.15}] 0 [expr {$bl_x + 0.15}] $height
    draw::rect metal2 [expr {$blb_x - 0.15}] 0 [expr {$blb_x + 0.15}] $height

    # pull-up drains straight up into the bitlines
    draw::pad metal1 $bl_x  $pull_y 0.26 0.36
    draw::pad metal1 $blb_x $pull_y 0.26 0.36
    draw::pad via1   $bl_x  $pull_y 0.20
    draw::pad via1   $blb_x $pull_y 0.20

    # equaliser terminals out to the bitlines
    set x [expr {$mid_x - $eq_reach}]
    draw::rect metal1 [expr {$bl_x - 0.15}] [expr {$eq_y - 0.13}] [expr {$x + 0.13}] [expr {$eq_y + 0.13}]
    set x [expr {$mid_x + $eq_reach}]
    draw::rect metal1 [expr {$x - 0.13}] [expr {$eq_y - 0.13}] [expr {$blb_x + 0.15}] [expr {$eq_y + 0.13}]
    draw::pad via1 $bl_x  $eq_y 0.20
    draw::pad via1 $blb_x $eq_y 0.20

    # ========================================================================
    # Gates
    # ========================================================================

    # poly bar between the rows joins all three gates
    set half [expr {min($l(XPBL), $l(XPBLB)) / 2.0}]
    draw::rect poly [expr {$pbl_x - $half}] [expr {$pull_top - 0.01}] \
        [expr {$pbl_x + $half}] $gate_y
    draw::rect poly [expr {$pblb_x - $half}] [expr {$pull_top - 0.01}] \
        [expr {$pblb_x + $half}] $gate_y
    draw::rect poly [expr {$pbl_x - $half}] [expr {$gate_y - $half}] \
        [expr {$pblb_x + $half}] [expr {$gate_y + $half}]
    set half [expr {$l(XPEQ) / 2.0}]
    draw::rect poly [expr {$mid_x - $half}] $gate_y [expr {$mid_x + $half}] \
        [expr {$eq_y - max($w(XPEQ), 0.30) / 2.0 + 0.01}]
    draw::polycontact $mid_x $gate_y
    draw::stack $mid_x $gate_y 1 3
    draw::rect metal3 0 [expr {$gate_y - 0.15}] $width [expr {$gate_y + 0.15}]

    # ========================================================================
    # Ports
    # ========================================================================

    set pins [dict create \
        bl    [list metal2 $bl_x  [expr {$height / 2.0}]] \
        blb   [list metal2 $blb_x [expr {$height / 2.0}]] \
        pre_n [list metal3 1.20 $gate_y] \
        vdd   [list metal3 1.20 $ntap_y] \
        vss   [list metal3 1.20 $ptap_y]]
    dict for {name pin} $pins {
        lassign $pin layer x y
        draw::label $name $layer $x $y [expr {$name ne "vss"}]
    }

    return [dict create height $height pins $pins well_top $well_top]
}
