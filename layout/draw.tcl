# ----------------------------------------------------------------------------
# draw.tcl    paint, via and device helpers for the column
# ----------------------------------------------------------------------------

namespace eval draw {}

proc draw::um {value} {
    return [format %.3fum $value]
}

# rectangle from corner to corner
proc draw::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# rectangle of dx by dy around a centre
proc draw::pad {layer x y dx {dy ""}} {
    if {$dy eq ""} {
        set dy $dx
    }
    set hx [expr {$dx / 2.0}]
    set hy [expr {$dy / 2.0}]
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# via stack between two metals at one point
proc draw::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            pad metal$level $x $y 0.40
        }
        pad via$level $x $y 0.20
    }
    pad metal$from $x $y 0.30
    pad metal$to $x $y 0.40
}

# poly contact with its poly and metal1 pads
proc draw::polycontact {x y} {
    pad poly $x $y 0.30
    pad polycont $x $y 0.16
    pad metal1 $x $y 0.26 0.36
}

# label on metal, as a port when asked
proc draw::label {name layer x y {port 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::label $name center $layer
    if {$port} {
        port make
    }
}

# Generator MOS centred at x y, with its own metal and vias off.
# Orientation 90 turns the channel vertical. Returns the offset of the
# source and drain contacts from the centre, along the channel.
proc draw::mos {name model w l x y {orient 0} {options {}}} {
    set params [dict merge [sg13g2::${model}_defaults] \
        [dict create w $w l $l nf 1 m 1 viasrc 0 viadrn 0 viagate 0 \
            full_metal 0 doports 0 topc 0 botc 0] $options]
    set cell [magic::gencell_makecell sg13g2::$model {*}$params]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear

    # The generator pushes the contacts out on a narrow device so that the
    # wider diffusion under them clears the gate.
    set rules     $sg13g2::ruleset
    set contact   [dict get $rules contact_size]
    set surround  [dict get $rules diff_surround]
    set offset    [dict get $rules gate_to_diffcont]
    set landing   [expr {$contact + 2 * $surround}]
    if {$w + 0.001 < $landing} {
        set stem [expr {$offset - $landing / 2.0}]
        set offset [expr {$offset + max(0.0, [dict get $rules diff_poly_space] - $stem)}]
    }
    return [expr {$l / 2.0 + $offset}]
}

# MIM capacitor centred at x y, length along x and width along y
proc draw::mim {name w l x y} {
    set params [dict merge [sg13g2::cap_cmim_defaults] \
        [dict create w $w l $l wmin 1.14 lmin 1.14 doports 0]]
    set cell [magic::gencell_makecell sg13g2::cap_cmim {*}$params]
    getcell $cell 90 child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}
