# ----------------------------------------------------------------------------
# bitcell.tcl    asymmetric 6T cell under its MIM capacitor
# ----------------------------------------------------------------------------

# The lower edge carries vss, the substrate tie and the bitline contacts of
# the access devices, the upper edge vdd and the well tie, all shared with
# the mirrored neighbour. The storage cap's Metal5 plate sets the height,
# and its TopMetal1 plate fills the cell so that the plates of a column abut
# into one sheet.
proc bitcell_draw {spice} {
    set devices [spice_devices [file join $spice bitcell.spice] bitcell]
    foreach name {XN1 XP1 XA1 XN2 XP2 XA2 XC2} {
        set w($name) [device_size $devices $name w]
        set l($name) [device_size $devices $name l]
    }

    # pitch, from the Metal5 plate around the MIM and the wide Metal5 space
    set width  5.04
    set height [expr {max($w(XC2) + 2 * 0.60 + 0.24, 4.05)}]
    set height [expr {round($height * 200) / 200.0}]

    # columns
    set bl_x     0.70
    set blb_x    4.34
    set inv1_x   1.65
    set inv2_x   3.39
    set mid_x    2.52
    set qb_via_x 2.95
    set q_gate_x 2.75
    set qb_gate_x 2.30
    set tie_x0   1.40
    set tie_x1   3.64

    # rows
    set wl_y     0.70
    set n_y      1.35
    set qb_y     1.80
    set q_y      2.35
    set p_y      2.85
    set well_y   2.35
    set well_out 0.39

    cellname create bitcell
    load bitcell
    box values 0 0 0 0

    # ======================================================================
    # Devices
    # ======================================================================

    # Access devices, channel along the bitline. The contact offset is known
    # only once a device is drawn, so each is drawn on the edge and then
    # raised by it, which puts its bitline contact on the edge.
    set a1 [draw::mos XA1 sg13_lv_nmos $w(XA1) $l(XA1) $bl_x 0 90]
    set a2 [draw::mos XA2 sg13_lv_nmos $w(XA2) $l(XA2) $blb_x 0 90]
    foreach {name offset} [list XA1 $a1 XA2 $a2] {
        select cell $name
        move n [draw::um $offset]
        select clear
    }

    # inverters, drains on the outer side
    set n1 [draw::mos XN1 sg13_lv_nmos $w(XN1) $l(XN1) $inv1_x $n_y]
    set p1 [draw::mos XP1 sg13_lv_pmos $w(XP1) $l(XP1) $inv1_x $p_y]
    set n2 [draw::mos XN2 sg13_lv_nmos $w(XN2) $l(XN2) $inv2_x $n_y]
    set p2 [draw::mos XP2 sg13_lv_pmos $w(XP2) $l(XP2) $inv2_x $p_y]

    # ======================================================================
    # Wells, ties and supplies
    # ======================================================================

    draw::rect nwell 0 $well_y $width [expr {$height + $well_out}]
    draw::rect psd $tie_x0 -0.15 $tie_x1 0.15
    draw::rect psc [expr {$tie_x0 + 0.10}] -0.08 [expr {$tie_x1 - 0.10}] 0.08
    draw::rect nsd $tie_x0 [expr {$height - 0.15}] $tie_x1 [expr {$height + 0.15}]
    draw::rect nsc [expr {$tie_x0 + 0.10}] [expr {$height - 0.08}] \
        [expr {$tie_x1 - 0.10}] [expr {$height + 0.08}]

    # Metal1 rails over the ties
    set rail_x0 [expr {$tie_x0 - 0.20}]
    set rail_x1 [expr {$tie_x1 + 0.20}]
    draw::rect metal1 $rail_x0 -0.13 $rail_x1 0.13
    draw::rect metal1 $rail_x0 [expr {$height - 0.13}] $rail_x1 [expr {$height + 0.13}]

    # Metal3 straps
    draw::rect metal3 0 -0.25 $width 0.25
    draw::rect metal3 0 [expr {$height - 0.25}] $width [expr {$height + 0.25}]
    draw::stack $mid_x 0 1 3
    draw::stack $mid_x $height 1 3

    # sources to the rails
    draw::rect metal1 [expr {$inv1_x + $n1 - 0.13}] 0 [expr {$inv1_x + $n1 + 0.13}] \
        [expr {$n_y + 0.08}]
    draw::rect metal1 [expr {$inv2_x - $n2 - 0.13}] 0 [expr {$inv2_x - $n2 + 0.13}] \
        [expr {$n_y + 0.08}]
    draw::rect metal1 [expr {$inv1_x + $p1 - 0.13}] [expr {$p_y - 0.08}] \
        [expr {$inv1_x + $p1 + 0.13}] $height
    draw::rect metal1 [expr {$inv2_x - $p2 - 0.13}] [expr {$p_y - 0.08}] \
        [expr {$inv2_x - $p2 + 0.13}] $height

    # ======================================================================
    # Bitlines and wordline
    # ======================================================================

    draw::rect metal2 [expr {$bl_x - 0.15}] 0 [expr {$bl_x + 0.15}] $height
    draw::rect metal2 [expr {$blb_x - 0.15}] 0 [expr {$blb_x + 0.15}] $height
    foreach x [list $bl_x $blb_x] {
        draw::pad metal1 $x 0 0.26 0.36
        draw::pad via1 $x 0 0.20
    }

    # Both access gates begin at the same distance from the edge, so the
    # poly between them follows their lower ends, as wide as the shorter gate.
    set gate_y [expr {$a1 - $l(XA1) / 2.0}]
    set gate_top [expr {$gate_y + min($l(XA1), $l(XA2))}]
    draw::rect poly $bl_x $gate_y $blb_x $gate_top

    # wordline contact under the strap
    draw::rect poly [expr {$mid_x - 0.075}] $gate_y [expr {$mid_x + 0.075}] $wl_y
    draw::polycontact $mid_x $wl_y
    draw::stack $mid_x $wl_y 1 3
    draw::rect metal3 0 [expr {$wl_y - 0.15}] $width [expr {$wl_y + 0.15}]

    # ======================================================================
    # Storage nodes
    # ======================================================================

    # inverter gates, from the nMOS to the pMOS diffusion
    set n_top    [expr {$n_y + 0.15}]
    set p_bottom [expr {$p_y - 0.15}]
    set gate [expr {min($l(XN1), $l(XP1)) / 2.0}]
    draw::rect poly [expr {$inv1_x - $gate}] $n_top [expr {$inv1_x + $gate}] $p_bottom
    set gate [expr {min($l(XN2), $l(XP2)) / 2.0}]
    draw::rect poly [expr {$inv2_x - $gate}] $n_top [expr {$inv2_x + $gate}] $p_bottom

    # Widen the second gate to the longer pMOS gate above the q branch to
    # avoid a poly notch where the two gate lengths meet.
    set gate [expr {max($l(XN2), $l(XP2)) / 2.0}]
    draw::rect poly [expr {$inv2_x - $gate}] [expr {$q_y - 0.10}] [expr {$inv2_x + $gate}] $p_bottom

    # node q: A1, N1 and P1 drains, gate of the second inverter
    set x0 [expr {min($inv1_x - $n1, $inv1_x - $p1) - 0.13}]
    set x1 [expr {max($inv1_x - $n1, $inv1_x - $p1) + 0.13}]
    set y [expr {2 * $a1}]
    draw::rect metal1 [expr {$bl_x - 0.13}] [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    draw::rect metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$p_y + 0.08}]
    draw::rect metal1 $x0 [expr {$q_y - 0.13}] $q_gate_x [expr {$q_y + 0.13}]
    draw::polycontact $q_gate_x $q_y
    draw::rect poly $q_gate_x [expr {$q_y - 0.10}] $inv2_x [expr {$q_y + 0.10}]
    draw::label q metal1 [expr {($x0 + $x1) / 2.0}] $q_y

    # node qb: A2, N2 and P2 drains, gate of the first inverter, cap plate
    set x0 [expr {min($inv2_x + $n2, $inv2_x + $p2) - 0.13}]
    set x1 [expr {max($inv2_x + $n2, $inv2_x + $p2) + 0.13}]
    set y [expr {2 * $a2}]
    draw::rect metal1 $x0 [expr {$y - 0.13}] [expr {$blb_x + 0.13}] [expr {$y + 0.13}]
    draw::rect metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$p_y + 0.08}]
    draw::rect metal1 $qb_gate_x [expr {$qb_y - 0.13}] $x1 [expr {$qb_y + 0.13}]
    draw::polycontact $qb_gate_x $qb_y
    draw::rect poly $inv1_x [expr {$qb_y - 0.10}] $qb_gate_x [expr {$qb_y + 0.10}]
    draw::stack $qb_via_x $qb_y 1 5
    draw::label qb metal1 [expr {($x0 + $x1) / 2.0}] $qb_y

    # ======================================================================
    # Storage capacitor
    # ======================================================================

    # Metal5 bottom plate on qb, TopMetal1 top plate on vss
    draw::mim XC2 $w(XC2) $l(XC2) $mid_x [expr {$height / 2.0}]
    draw::rect metal6 0 0 $width $height

    # ======================================================================
    # Ports
    # ======================================================================

    set pins [dict create \
        bl  [list metal2 $bl_x  [expr {$height / 2.0}]] \
        blb [list metal2 $blb_x [expr {$height / 2.0}]] \
        wl  [list metal3 0.30   $wl_y] \
        vdd [list metal3 0.30   $height] \
        vss [list metal3 0.30   0]]
    dict for {name pin} $pins {
        draw::label $name {*}$pin 1
    }

    # The top plate reaches vss only through the tie of the column, so it is
    # labelled vss too and taken as joined when the cell is checked alone.
    draw::label vss metal6 $mid_x [expr {$height / 2.0}] 1

    return [dict create height $height pins $pins well_out $well_out]
}
