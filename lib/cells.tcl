# Layout cells against the whole schematic

namespace eval ::cumsize::cells {}

# Read the device lines of the first subcircuit of a SPICE netlist
#   returns a dict of instance name to {nets model parameters}
proc ::cumsize::cells::devices {path} {
    if {![file readable $path]} {
        error "$path: netlist not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set closed 0
    set result [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line]} continue
        set word [string tolower [lindex [split $line] 0]]
        if {$word eq ".subckt"} {
            if {$inside} {error "$path: nested .subckt"}
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$word eq ".ends"} {
            set closed 1
            break
        }
        if {![string match {[Xx]*} $line]} {
            error "$path: line '$line' is not a subcircuit instance"
        }
        set nets {}
        set parameters [dict create]
        foreach token [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $token -> key value]} {
                dict set parameters $key $value
            } elseif {[dict size $parameters] > 0} {
                error "$path: line '$line' has a word after its parameters began"
            } else {
                lappend nets $token
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {$model eq "" || [llength $nets] < 2} {
            error "$path: line '$line' has no model or too few nets"
        }
        set name [string range [lindex [split $line] 0] 1 end]
        if {[dict exists $result $name]} {
            error "$path: instance $name appears twice"
        }
        dict set result $name [list $nets $model $parameters]
    }
    if {!$inside || !$closed} {
        error "$path: no complete .subckt"
    }
    if {[dict size $result] == 0} {
        error "$path: the subcircuit holds no device"
    }
    return $result
}

# Compare the devices of each cell with the whole schematic's
#   cells is a dict of cell name to netlist path; returns the differences
proc ::cumsize::cells::compare {whole cells} {
    set reference [devices $whole]
    set differences {}
    set owner [dict create]
    dict for {cell path} $cells {
        dict for {name device} [devices $path] {
            if {[dict exists $owner $name]} {
                lappend differences "$name is in both [dict get $owner $name] and $cell"
                continue
            }
            dict set owner $name $cell
            if {![dict exists $reference $name]} {
                lappend differences "$cell holds $name, which the whole schematic lacks"
                continue
            }
            lassign $device nets model parameters
            lassign [dict get $reference $name] wanted_nets wanted_model wanted_parameters
            if {$model ne $wanted_model} {
                lappend differences "$cell: $name is $model, not $wanted_model"
            }
            if {$nets ne $wanted_nets} {
                lappend differences "$cell: $name connects to {$nets}, not {$wanted_nets}"
            }
            foreach key [lsort -unique [concat [dict keys $parameters] [dict keys $wanted_parameters]]] {
                set value none
                set wanted none
                if {[dict exists $parameters $key]} {set value [dict get $parameters $key]}
                if {[dict exists $wanted_parameters $key]} {set wanted [dict get $wanted_parameters $key]}
                if {[string is double -strict $value] && [string is double -strict $wanted]} {
                    set same [expr {$value == $wanted}]
                } else {
                    set same [expr {$value eq $wanted}]
                }
                if {!$same} {
                    lappend differences "$cell: $name has $key=$value where the whole schematic has $key=$wanted"
                }
            }
        }
    }
    foreach name [lsort [dict keys $reference]] {
        if {![dict exists $owner $name]} {
            lappend differences "$name of the whole schematic is in no cell"
        }
    }
    return $differences
}
