# Block spec reader

# A spec is Tcl read in a safe interpreter, which knows only the commands
# below. It holds design choices, never limits or corners.

namespace eval ::cumsize::spec {}

# Read a spec file into a dict of {block ... choices ... devices ...}
proc ::cumsize::spec::read {path limits} {
    if {![file readable $path]} {
        error "$path: spec not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    variable collected [dict create block "" choices [dict create] devices [dict create] order {}]
    set interpreter [interp create -safe]
    foreach command [$interpreter eval {info commands}] {
        if {$command ni {set expr list lindex llength foreach if incr string concat join}} {
            $interpreter hide $command
        }
    }
    $interpreter alias block ::cumsize::spec::block_command
    $interpreter alias choose ::cumsize::spec::choose_command
    $interpreter alias device ::cumsize::spec::device_command
    set status [catch {$interpreter eval $text} message options]
    interp delete $interpreter
    if {$status} {
        set line [expr {[dict exists $options -errorline] ? [dict get $options -errorline] : "?"}]
        error "$path:$line: $message"
    }

    set result $collected
    if {[dict get $result block] eq ""} {
        error "$path: the spec names no block (block NAME)"
    }

    # limits belong to the limits file alone
    if {[file readable $limits]} {
        set rows {}
        foreach row [dict get [::cumsize::toml::read $limits] spec] {
            lappend rows [dict get $row name]
        }
        foreach key [dict keys [dict get $result choices]] {
            if {$key in $rows} {
                error "$path: '$key' is a row of [file tail $limits]; a spec never restates a limit"
            }
        }
    }
    return $result
}

proc ::cumsize::spec::block_command {name} {
    variable collected
    if {[dict get $collected block] ne ""} {
        error "block is given twice"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "block name '$name' is not a lower-case word"
    }
    dict set collected block $name
    return
}

# Record one numeric design choice, with an optional SPICE suffix
proc ::cumsize::spec::choose_command {key value} {
    variable collected
    if {[dict exists $collected choices $key]} {
        error "choice $key is given twice"
    }
    dict set collected choices $key [number $key $value]
    return
}

# Record one device group: device NAME -type nfet|pfet -L L -gmid G ...
proc ::cumsize::spec::device_command {name args} {
    variable collected
    if {[dict exists $collected devices $name]} {
        error "device $name is given twice"
    }
    if {[llength $args] % 2} {
        error "device $name: options come in pairs"
    }
    set entry [dict create]
    foreach {key value} $args {
        set key [string trimleft $key -]
        switch -- $key {
            type {
                if {$value ni {nfet pfet}} {
                    error "device $name: type '$value' is not nfet or pfet"
                }
                dict set entry type $value
            }
            L - gmid - current - ratio - nf - width {
                dict set entry $key [number "device $name $key" $value]
            }
            mirror {
                if {![dict exists $collected devices $value]} {
                    error "device $name mirrors '$value', which is not defined above it"
                }
                dict set entry mirror $value
            }
            default {
                error "device $name: unknown option -$key"
            }
        }
    }
    if {![dict exists $entry type] || ![dict exists $entry L]} {
        error "device $name needs -type and -L"
    }
    dict set collected devices $name $entry
    dict lappend collected order $name
    return
}

# Convert a number with a SPICE suffix (f p n u m k meg)
proc ::cumsize::spec::number {key value} {
    if {![regexp -nocase {^([+-]?[0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(f|p|n|u|m|k|meg)?$} $value -> mantissa suffix]} {
        error "$key '$value' is not a number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}
