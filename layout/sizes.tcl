# ----------------------------------------------------------------------------
# sizes.tcl    device sizes read from the block subcircuits
# ----------------------------------------------------------------------------

# Returns a dict from instance name (XN1, XC2, ...) to a dict of its model,
# nodes, w and l in um. Only the first .subckt of the file is read, so a
# size changed in spice/ reaches the layout.
proc spice_devices {path {subckt ""}} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # join continuation lines
    regsub -all {\n\+} $text " " text

    set devices [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$subckt eq "" || [string equal -nocase [lindex $words 1] $subckt]} {
                set inside 1
            }
            continue
        }
        if {$keyword eq ".ends"} {
            if {$inside} {
                break
            }
            continue
        }
        if {!$inside || [string index $keyword 0] ne "x"} {
            continue
        }
        set params [dict create]
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z]+)=([0-9.eE+-]+)(u?)$} $word -> key value unit]} {
                dict set params [string tolower $key] $value
            } elseif {$model eq "" && [regexp {^(sg13_|cap_)} $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nodes $word
            }
        }
        if {$model eq ""} {
            continue
        }
        if {![dict exists $params w] || ![dict exists $params l]} {
            error "$path: [lindex $words 0] has no w and l"
        }
        dict set devices [lindex $words 0] [dict create model $model nodes $nodes \
            w [dict get $params w] l [dict get $params l]]
    }
    if {[dict size $devices] == 0} {
        error "$path: no devices found"
    }
    return $devices
}

# w or l of one device, in um
proc device_size {devices name key} {
    if {![dict exists $devices $name]} {
        error "no device $name"
    }
    return [dict get $devices $name $key]
}
