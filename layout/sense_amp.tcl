# ----------------------------------------------------------------------------
# sense_amp.tcl    latch sense amplifier of one column
# ----------------------------------------------------------------------------

namespace eval sense_amp {
    variable devices {}
    variable pins {}
    variable straps {}
}

# ============================================================================
# Drawing helpers
# ============================================================================

proc sense_amp::rect {layer x0 y0 x1 y1} {
    draw::rect $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

proc sense_amp::hwire {layer x0 x1 y {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - 0.13}] [expr {$y - $half}] \
        [expr {max($x0, $x1) + 0.13}] [expr {$y + $half}]
}

proc sense_amp::vwire {layer x y0 y1 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] \
        [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Via stack between two metals. Pads beside a bitline or a lane are drawn
# narrow and tall (shape 1 or 2) so that they keep their area and space.
proc sense_amp::stack {x y from to {shape 0}} {
    for {set level $from} {$level < $to} {incr level} {
        draw::pad [lindex {- via1 via2} $level] $x $y 0.20
    }
    for {set level $from} {$level <= $to} {incr level} {
        if {$level == 1} {
            draw::pad metal1 $x $y 0.26 0.36
        } elseif {$shape == 1 && $level == 3} {
            draw::pad metal3 $x $y 0.26 0.30
        } elseif {$shape == 2 && $level == 3} {
            draw::pad metal3 $x $y 0.48 0.30
        } elseif {$shape == 1} {
            draw::pad metal$level $x $y 0.26 0.56
        } elseif {$shape == 2} {
            draw::pad metal$level $x $y 0.30 0.48
        } else {
            draw::pad metal$level $x $y 0.38 0.38
        }
    }
}

# Generator device centred at x y, gate vertical, optionally a share of
# the subcircuit's width. Metal1 is drawn over both contact columns.
# Returns the contact offset from the centre.
proc sense_amp::fet {name x y {share 1.0} {instance ""}} {
    variable devices
    if {$instance eq ""} {
        set instance $name
    }
    set model [device_size $devices $name model]
    set w [expr {[device_size $devices $name w] * $share}]
    set l [device_size $devices $name l]
    draw::mos $instance $model $w $l $x $y
    set offset [expr {$l / 2.0 + 0.19}]
    set height [expr {max($w - 0.14, 0.36)}]
    foreach side {-1 1} {
        draw::pad metal1 [expr {$x + $side * $offset}] $y 0.26 $height
    }
    return $offset
}

proc sense_amp::half_width {name} {
    variable devices
    return [expr {[device_size $devices $name w] / 2.0}]
}

proc sense_amp::pad_half {name} {
    variable devices
    return [expr {max([device_size $devices $name w] - 0.14, 0.36) / 2.0}]
}

# gate poly of a slot, from below the lower device to above the upper one
proc sense_amp::gate {x y0 y1 length} {
    rect poly [expr {$x - $length / 2.0}] $y0 [expr {$x + $length / 2.0}] $y1
}

# poly contact beside a gate, joined by a poly jog
proc sense_amp::gate_contact {x_gate x y} {
    rect poly $x_gate [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    draw::polycontact $x $y
}

# substrate or well tie under a Metal1 rail, with its Metal3 strap
proc sense_amp::rail {kind y stacks} {
    variable width
    variable straps
    dict lappend straps $kind $y
    if {$kind eq "vss"} {
        rect psd 0.40 [expr {$y - 0.15}] [expr {$width - 0.40}] [expr {$y + 0.15}]
        rect psc 0.50 [expr {$y - 0.08}] [expr {$width - 0.50}] [expr {$y + 0.08}]
    } else {
        rect nsd 0.40 [expr {$y - 0.15}] [expr {$width - 0.40}] [expr {$y + 0.15}]
        rect nsc 0.50 [expr {$y - 0.08}] [expr {$width - 0.50}] [expr {$y + 0.08}]
    }
    rect metal1 0.30 [expr {$y - 0.18}] [expr {$width - 0.30}] [expr {$y + 0.18}]
    rect metal3 0 [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    foreach x $stacks {
        stack $x $y 1 3
    }
    draw::label $kind metal3 0.45 $y 1
}

proc sense_amp::strap {y} {
    variable width
    rect metal3 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

proc sense_amp::pin {name layer x y} {
    variable pins
    dict set pins $name [list $layer [format %.3f $x] [format %.3f $y]]
}

# ============================================================================
# Logic band
# ============================================================================

# A band holds an NMOS row over its vss rail and a PMOS row under its vdd
# rail. Gates are shared by the two rows of a slot and contacted in the gap
# between them, on levels 0.55 apart.
proc sense_amp::band_rows {base nmos pmos levels} {
    set n_half 0.0
    foreach name $nmos {
        set n_half [expr {max($n_half, [half_width $name], [pad_half $name])}]
    }
    set p_half 0.0
    foreach name $pmos {
        set p_half [expr {max($p_half, [half_width $name], [pad_half $name])}]
    }
    set y_n [expr {$base + 0.50 + $n_half}]
    set level0 [expr {$y_n + $n_half + 0.45}]
    set y_p [expr {$level0 + 0.55 * ($levels - 1) + 0.45 + $p_half}]
    set top [expr {$y_p + $p_half + 0.50}]
    set result [dict create n $y_n p $y_p top $top \
        well [expr {$y_p - $p_half - 0.31}]]
    for {set k 0} {$k < $levels} {incr k} {
        dict set result level$k [expr {$level0 + 0.55 * $k}]
    }
    return $result
}

# inverter in one slot, source on the given side, gate contact jogged there
proc sense_amp::inverter {nmos pmos x side rows base level} {
    variable devices
    set y_n [dict get $rows n]
    set y_p [dict get $rows p]
    set c [fet $nmos $x $y_n]
    fet $pmos $x $y_p
    set source [expr {$x + $side * $c}]
    set drain [expr {$x - $side * $c}]
    vwire metal1 $source $base $y_n
    vwire metal1 $source $y_p [dict get $rows top]
    vwire metal1 $drain $y_n $y_p
    set l [device_size $devices $nmos l]
    gate $x [expr {$y_n - [half_width $nmos] - 0.18}] \
        [expr {$y_p + [half_width $pmos] + 0.18}] $l
    set contact [expr {$x + $side * 0.29}]
    gate_contact $x $contact [dict get $rows level$level]
    return [list $drain $contact]
}

# NAND2 in two slots: A at the top of the NMOS stack in the outer slot,
# B in the inner slot. A is contacted on level 0 and B above the output,
# which crosses on level 1 and rises at the midpoint of the slots.
proc sense_amp::nand {nmos_a pmos_a nmos_b pmos_b x_a x_b rows base {level_b 2}} {
    variable devices
    set y_n [dict get $rows n]
    set y_p [dict get $rows p]
    set top [dict get $rows top]
    set toward [expr {$x_b > $x_a ? 1 : -1}]
    set c [fet $nmos_a $x_a $y_n]
    fet $pmos_a $x_a $y_p
    fet $nmos_b $x_b $y_n
    fet $pmos_b $x_b $y_p
    set a_in [expr {$x_a + $toward * $c}]
    set a_out [expr {$x_a - $toward * $c}]
    set b_in [expr {$x_b - $toward * $c}]
    set b_out [expr {$x_b + $toward * $c}]
    set middle [expr {($x_a + $x_b) / 2.0}]

    # series node and parallel output
    hwire metal1 $a_in $b_in $y_n [expr {2 * [pad_half $nmos_a]}]
    hwire metal1 $a_in $b_in $y_p [expr {2 * [pad_half $pmos_a]}]

    # supplies
    vwire metal1 $b_out $base $y_n
    vwire metal1 $a_out $y_p $top
    vwire metal1 $b_out $y_p $top

    # output
    set y_out [dict get $rows level1]
    vwire metal1 $a_out $y_n $y_out
    hwire metal1 $a_out $middle $y_out
    vwire metal1 $middle $y_out $y_p

    # gates
    foreach {nmos pmos x} [list $nmos_a $pmos_a $x_a $nmos_b $pmos_b $x_b] {
        set l [device_size $devices $nmos l]
        gate $x [expr {$y_n - [half_width $nmos] - 0.18}] \
            [expr {$y_p + [half_width $pmos] + 0.18}] $l
    }
    set contact_a [expr {$x_a + $toward * 0.30}]
    gate_contact $x_a $contact_a [dict get $rows level0]
    hwire metal1 $contact_a $middle [dict get $rows level0]
    gate_contact $x_b $x_b [dict get $rows level$level_b]
    return $middle
}

proc sense_amp::well {y0 y1} {
    variable width
    rect nwell 0 $y0 $width $y1
}

# ============================================================================
# Block
# ============================================================================

proc sense_amp_draw {spice_dir} {
    set sense_amp::devices [spice_devices [file join $spice_dir sense_amp.spice] sense_amp]
    set sense_amp::pins [dict create]
    set sense_amp::straps [dict create]
    namespace eval sense_amp {
        set width 5.04
        set centre [expr {$width / 2.0}]
        set bl_x  0.70
        set blb_x 4.34

        # slots, mirrored about the centre
        set slot1 0.87
        set slot2 1.97
        set slot3 3.07
        set slot4 4.17

        # sae lanes, one at each side, below the bitlines' ends
        set sae_lane 1.19

        cellname create sense_amp
        load sense_amp

        # ====================================================================
        # Tail and latch
        # ====================================================================

        # The st and sc crossings keep equal gaps to the rows on either
        # side, which holds the extracted offset near 1 mV.
        set y_vss    0.60
        set y_tail   1.60
        set y_sc_low 2.95
        set y_st_low 2.35
        set y_low    3.20
        set y_gate   3.75
        set y_join   4.25
        set y_high   4.75
        set y_a      5.55
        set y_b      6.15
        set y_p      7.05

        rail vss $y_vss {1.35 3.69}

        # tail device, channel vertical, contacted at both ends of its gate
        set w_tail [device_size $devices XNT w]
        set l_tail [device_size $devices XNT l]
        draw::mos XNT sg13_lv_nmos $w_tail $l_tail $centre $y_tail 90
        set c_tail [expr {$l_tail / 2.0 + 0.19}]
        set x0 [expr {$centre - $w_tail / 2.0 + 0.07}]
        set x1 [expr {$centre + $w_tail / 2.0 - 0.07}]
        rect metal1 $x0 $y_vss $x1 [expr {$y_tail - $c_tail + 0.13}]
        rect metal1 $x0 [expr {$y_tail + $c_tail - 0.13}] $x1 [expr {$y_tail + $c_tail + 0.13}]
        set poly_end [expr {$w_tail / 2.0 + 0.18}]
        foreach side {-1 1} {
            set x [expr {$centre + $side * 1.00}]
            set lane [expr {$centre + $side * ($centre - $sae_lane)}]
            gate_contact [expr {$centre + $side * $poly_end}] $x $y_tail
            hwire metal1 $x $lane $y_tail 0.36
            draw::pad via1 $lane $y_tail 0.20
        }

        # Latch NMOS, each device split in two halves. The upper row holds
        # XNLT at the left, the lower row XNLC at the left, so both sides
        # share one centroid. Sources are outward in the upper row and
        # inward in the lower row, and all meet on the tail bar between.
        set c_n [fet XNLT $slot2 $y_high 0.5 XNLT1]
        fet XNLC $slot3 $y_high 0.5 XNLC1
        fet XNLC $slot2 $y_low 0.5 XNLC2
        fet XNLT $slot3 $y_low 0.5 XNLT2
        set st_x [expr {$slot2 + $c_n}]
        set sc_x [expr {$slot3 - $c_n}]
        set outer_left  [expr {$slot2 - $c_n}]
        set outer_right [expr {$slot3 + $c_n}]

        # tail
        rect metal1 [expr {$st_x - 0.13}] [expr {$y_tail + $c_tail - 0.13}] \
            [expr {$sc_x + 0.13}] $y_low
        vwire metal1 $st_x $y_low $y_join
        vwire metal1 $sc_x $y_low $y_join
        hwire metal1 $outer_left $outer_right $y_join
        vwire metal1 $outer_left $y_join $y_high
        vwire metal1 $outer_right $y_join $y_high

        # Lower drains and gates, crossed on Metal3 to the lanes. Both drain
        # lines reach down to the lower crossing, so that each side runs
        # the same length beside the tail.
        set y_drain [expr {min($y_st_low, $y_sc_low)}]
        foreach x [list $outer_left $outer_right] {
            vwire metal1 $x $y_drain $y_low
            draw::pad metal1 $x $y_drain 0.26 0.36
        }
        stack $outer_left $y_sc_low 1 3 2
        stack $sc_x $y_sc_low 2 3 1
        hwire metal3 $outer_left $sc_x $y_sc_low 0.20
        stack $outer_right $y_st_low 1 3 2
        stack $st_x $y_st_low 2 3 1
        hwire metal3 $outer_right $st_x $y_st_low 0.20

        set w_half [expr {[device_size $devices XNLT w] / 2.0}]
        set l_latch [device_size $devices XNLT l]
        set st_low_gate [expr {$slot2 - 0.25}]
        set sc_low_gate [expr {$slot3 + 0.25}]
        foreach x [list $slot2 $slot3] {
            gate $x [expr {$y_low - $w_half / 2.0 - 0.18}] $y_gate $l_latch
        }
        gate_contact $slot2 $st_low_gate $y_gate
        gate_contact $slot3 $sc_low_gate $y_gate
        stack $st_low_gate $y_gate 1 3
        stack $st_x $y_gate 2 3 1
        hwire metal3 $st_low_gate $st_x $y_gate 0.38
        stack $sc_low_gate $y_gate 1 3
        stack $sc_x $y_gate 2 3 1
        hwire metal3 $sc_low_gate $sc_x $y_gate 0.38

        # dummies at both ends of both rows, gates joined between the rows
        foreach {x side name} [list $slot1 -1 DNL $slot4 1 DNR] {
            draw::mos ${name}1 sg13_lv_nmos $w_half $l_latch $x $y_high
            draw::mos ${name}2 sg13_lv_nmos $w_half $l_latch $x $y_low
            set outer [expr {$x + $side * $c_n}]
            set inner [expr {$x - $side * $c_n}]
            gate $x [expr {$y_low - $w_half / 2.0 - 0.18}] \
                [expr {$y_high + $w_half / 2.0 + 0.18}] $l_latch
            draw::polycontact $x $y_join
            rect metal1 [expr {$outer + $side * 0.13}] [expr {$y_low - 0.18}] \
                [expr {$inner - $side * 0.13}] [expr {$y_high + 0.18}]
            vwire metal1 $outer $y_vss $y_low
        }

        set w_load  [device_size $devices XPLT w]
        set l_load  [device_size $devices XPLT l]

        # Latch PMOS with dummies, sources outward. The vdd strap lies
        # above the row to keep it away from the sc crossing below.
        set y_strap [expr {$y_p + 0.55}]
        set c_p [fet XPLT $slot2 $y_p]
        fet XPLC $slot3 $y_p
        set dummy_contact [expr {$y_p - $w_load / 2.0 - 0.22}]
        foreach {name x side source} [list DPL $slot1 -1 [expr {$slot2 - $c_p}] \
                                           DPR $slot4 1 [expr {$slot3 + $c_p}]] {
            draw::mos $name sg13_lv_pmos $w_load $l_load $x $y_p
            set outer [expr {$x + $side * $c_p}]
            set inner [expr {$x - $side * $c_p}]
            rect metal1 [expr {$outer + $side * 0.13}] [expr {$dummy_contact - 0.18}] \
                [expr {$inner - $side * 0.13}] [expr {$y_p + 0.18}]
            hwire metal1 $inner $source $y_p 0.36
            gate $x $dummy_contact [expr {$y_p + $w_load / 2.0 + 0.18}] $l_load
            draw::polycontact $x $dummy_contact
            vwire metal1 $source $y_p $y_strap
            stack $source $y_strap 1 3 2
        }
        rect metal3 0 [expr {$y_strap - 0.25}] $width [expr {$y_strap + 0.25}]
        dict lappend straps vdd $y_strap

        # upper latch gates, shared with the PMOS, contacted on the source side
        foreach x [list $slot2 $slot3] {
            gate $x [expr {$y_high - $w_half / 2.0 - 0.18}] \
                [expr {$y_p + $w_load / 2.0 + 0.18}] $l_latch
        }
        set sc_gate [expr {$slot2 - 0.25}]
        set st_gate [expr {$slot3 + 0.25}]
        gate_contact $slot2 $sc_gate $y_b
        gate_contact $slot3 $st_gate $y_a

        # st and sc, crossed on Metal3 with equal runs
        vwire metal1 $st_x $y_high $y_p
        vwire metal1 $sc_x $y_high $y_p
        stack $st_x $y_a 1 3
        stack $st_gate $y_a 1 3
        hwire metal3 $st_x $st_gate $y_a 0.20
        stack $sc_x $y_b 1 3
        stack $sc_gate $y_b 1 3
        hwire metal3 $sc_x $sc_gate $y_b 0.20

        # ====================================================================
        # Isolation
        # ====================================================================

        set y_sae [expr {$y_p + 1.175}]
        set y_iso [expr {$y_p + 1.80}]
        set y_vdd [expr {$y_p + 2.65}]

        # One dummy between the pair serves both sides.
        set c_iso [expr {[device_size $devices XPIST l] / 2.0 + 0.19}]
        set w_iso [device_size $devices XPIST w]
        set l_iso [device_size $devices XPIST l]
        set iso_left  1.40
        set iso_right [expr {$width - $iso_left}]
        fet XPIST $iso_left $y_iso
        fet XPISC $iso_right $y_iso

        # bitline sides
        hwire metal1 $bl_x [expr {$iso_left - $c_iso}] $y_iso
        hwire metal1 $blb_x [expr {$iso_right + $c_iso}] $y_iso
        foreach x [list $bl_x $blb_x] {
            draw::pad via1 $x $y_iso 0.20
            draw::pad metal1 $x $y_iso 0.26 0.36
        }

        # latch sides, on Metal2 over the dummy
        set st_iso [expr {$iso_left + $c_iso}]
        set sc_iso [expr {$iso_right - $c_iso}]
        stack $st_iso $y_iso 1 2 2
        stack $sc_iso $y_iso 1 2 2
        hwire metal2 $st_iso $st_x $y_iso 0.20
        hwire metal2 $sc_iso $sc_x $y_iso 0.20

        # Gates onto the sae lanes, which end here and join a Metal3 bar
        # between the bitlines. The bar's pads are kept small to clear the
        # vdd strap below and the latch-side pads above.
        set lanes [list $sae_lane [expr {$width - $sae_lane}]]
        foreach x [list $iso_left $iso_right] lane $lanes {
            gate $x $y_sae [expr {$y_iso + $w_iso / 2.0 + 0.18}] $l_iso
            draw::polycontact $x $y_sae
            hwire metal1 $x $lane $y_sae 0.36
            draw::pad via1 $lane $y_sae 0.20
            vwire metal2 $lane [expr {$y_tail - 0.15}] [expr {$y_sae + 0.15}] 0.20
            draw::pad metal2 $lane $y_sae 0.48 0.30
            draw::pad via2   $lane $y_sae 0.20
            draw::pad metal3 $lane $y_sae 0.30 0.26
        }
        # The sae trunk starts here, above the latch crossings, because a
        # sae shape between the lower crossings lies nearer st than sc.
        hwire metal3 {*}$lanes $y_sae 0.26
        draw::pad via3 $centre $y_sae 0.20
        set y_trunk $y_sae

        # dummy tied to vdd above
        draw::mos DIM sg13_lv_pmos $w_iso $l_iso $centre $y_iso
        set contact [expr {$y_iso + $w_iso / 2.0 + 0.22}]
        gate $centre [expr {$y_iso - $w_iso / 2.0 - 0.18}] $contact $l_iso
        draw::polycontact $centre $contact
        rect metal1 [expr {$centre - $c_iso - 0.13}] [expr {$y_iso - 0.18}] \
            [expr {$centre + $c_iso + 0.13}] $y_vdd

        rail vdd $y_vdd {1.71 3.33}
        well [expr {$y_p - $w_load / 2.0 - 0.31}] [expr {$y_vdd + 0.46}]

        # ====================================================================
        # Side inverters
        # ====================================================================

        set base [expr {$y_vdd + 0.95}]
        set rows [band_rows $base {XNST XNSC} {XPST XPSC} 3]
        rail vss $base {1.71 3.33}
        set st_pins [inverter XNST XPST $slot2 1 $rows $base 0]
        set sc_pins [inverter XNSC XPSC $slot3 -1 $rows $base 0]
        set level0 [dict get $rows level0]
        set level2 [dict get $rows level2]
        set lane_bottom [expr {min($y_st_low, $y_sc_low) - 0.28}]
        vwire metal2 $st_x $lane_bottom $level0 0.20
        vwire metal2 $sc_x $lane_bottom $level0 0.20
        stack $st_x $level0 1 2 1
        stack $sc_x $level0 1 2 1

        # st_n and sc_n step onto their lanes
        set st_n_x [lindex $st_pins 0]
        set sc_n_x [lindex $sc_pins 0]
        stack $st_n_x $level2 1 2
        stack $sc_n_x $level2 1 2
        hwire metal2 $st_n_x $slot2 $level2 0.20
        hwire metal2 $sc_n_x $slot3 $level2 0.20
        set lane_start $level2
        set top [dict get $rows top]
        rail vdd $top {2.52}
        well [dict get $rows well] [expr {$top + 0.46}]

        # ====================================================================
        # Set and reset
        # ====================================================================

        set base [expr {$top + 0.95}]
        set rows [band_rows $base {XNRA XNRB XNSA XNSB} {XPRA XPRB XPSA XPSB} 4]
        rail vss $base {2.52}
        set rst_x [nand XNRA XPRA XNRB XPRB $slot1 $slot2 $rows $base]
        set set_x [nand XNSA XPSA XNSB XPSB $slot4 $slot3 $rows $base]
        set level0 [dict get $rows level0]
        set level2 [dict get $rows level2]
        set level3 [dict get $rows level3]

        # The sae strap on level 0 reaches the isolation bar through a
        # Metal4 trunk on the centre line, so that no sae wire runs beside
        # a bitline and kicks it as sae rises.
        stack $rst_x $level0 1 3
        stack $set_x $level0 1 3
        strap $level0
        set y_sae_strap $level0
        draw::pad via3 $centre $level0 0.20
        vwire metal4 $centre [expr {$y_trunk - 0.15}] [expr {$level0 + 0.15}] 0.30

        # st_n and sc_n lanes land on the B gates
        vwire metal2 $slot2 $lane_start $level2 0.20
        vwire metal2 $slot3 $lane_start $level2 0.20
        stack $slot2 $level2 1 2
        stack $slot3 $level2 1 2

        # rst_n and set_n leave on their own lanes
        stack $rst_x $level3 1 2
        stack $set_x $level3 1 2
        set lane_start $level3
        set top [dict get $rows top]
        rail vdd $top {2.52}
        well [dict get $rows well] [expr {$top + 0.46}]

        # ====================================================================
        # Output latch
        # ====================================================================

        set base [expr {$top + 0.95}]
        set rows [band_rows $base {XNNA XNNB XNQA XNQB} {XPNA XPNB XPQA XPQB} 4]
        rail vss $base {2.52}
        set lat_n_x [nand XNNA XPNA XNNB XPNB $slot1 $slot2 $rows $base]
        set lat_x [nand XNQA XPQA XNQB XPQB $slot4 $slot3 $rows $base 3]
        set level0 [dict get $rows level0]
        set level2 [dict get $rows level2]
        set level3 [dict get $rows level3]

        # rst_n and set_n land on the A gates
        vwire metal2 $rst_x $lane_start $level0 0.20
        vwire metal2 $set_x $lane_start $level0 0.20
        stack $rst_x $level0 1 2
        stack $set_x $level0 1 2

        # lat and lat_n crossed on Metal3
        stack $lat_x $level2 1 3
        stack $slot2 $level2 1 3
        hwire metal3 $lat_x $slot2 $level2 0.20
        stack $lat_n_x $level3 1 3
        stack $slot3 $level3 1 3
        hwire metal3 $lat_n_x $slot3 $level3 0.20
        draw::label lat metal1 $lat_x [expr {($level2 + $level3) / 2.0}]
        draw::label lat_n metal1 $lat_n_x [expr {($level2 + $level3) / 2.0}]
        set lane_start $level2
        set top [dict get $rows top]
        rail vdd $top {1.35 2.52}
        well [dict get $rows well] [expr {$top + 0.46}]

        # ====================================================================
        # Output buffer
        # ====================================================================

        set base [expr {$top + 0.95}]
        set rows [band_rows $base {XNO1 XNO2} {XPO1 XPO2} 2]
        rail vss $base {1.35 2.52}
        set first [inverter XNO1 XPO1 $slot3 1 $rows $base 0]
        set second [inverter XNO2 XPO2 $slot2 1 $rows $base 1]
        set level0 [dict get $rows level0]
        set level1 [dict get $rows level1]

        # lat lane to the first gate
        vwire metal2 $lat_x $lane_start $level0 0.20
        stack $lat_x $level0 1 2
        hwire metal1 [lindex $first 1] $lat_x $level0

        # dout_n to the second gate
        set dout_n_x [lindex $first 0]
        hwire metal1 $dout_n_x [lindex $second 1] $level1
        draw::label dout_n metal1 $dout_n_x $level0

        # dout pad
        set dout_x [lindex $second 0]
        stack $dout_x $level1 1 2
        draw::label dout metal2 $dout_x [expr {$level1 + 0.15}] 1
        pin dout metal2 $dout_x [expr {$level1 + 0.15}]
        set top [dict get $rows top]
        rail vdd $top {1.35 2.52}
        well [dict get $rows well] [expr {$top + 0.46}]

        # ====================================================================
        # Bitlines, ports
        # ====================================================================

        set height [expr {ceil(($top + 0.46 + 0.40) * 100.0) / 100.0}]
        # bitlines end at the isolation devices
        vwire metal2 $bl_x [expr {$y_iso - 0.18}] $height 0.30
        vwire metal2 $blb_x [expr {$y_iso - 0.18}] $height 0.30

        draw::label bl metal2 $bl_x [expr {$height / 2.0}] 1
        draw::label blb metal2 $blb_x [expr {$height / 2.0}] 1
        draw::label sae metal3 [expr {$width / 2.0}] $y_sae_strap 1
        draw::label vdd metal3 [expr {$width / 2.0}] $y_strap 1
        pin bl  metal2 $bl_x [expr {$height / 2.0}]
        pin blb metal2 $blb_x [expr {$height / 2.0}]
        pin sae metal3 [expr {$width / 2.0}] $y_sae_strap
        pin vdd metal3 [expr {$width / 2.0}] $y_strap
        pin vss metal3 [expr {$width / 2.0}] $y_vss
    }
    return [dict create height $sense_amp::height pins $sense_amp::pins \
        straps $sense_amp::straps]
}
