# xschem schematic reader

namespace eval ::cumsize::schematic {
    namespace export instances property size
}

# Split an xschem property string into a dict
proc ::cumsize::schematic::parse_properties {text} {
    set properties [dict create]
    set length [string length $text]
    set i 0
    while {$i < $length} {
        # skip blanks between pairs
        while {$i < $length && [string is space [string index $text $i]]} {incr i}
        if {$i >= $length} break

        set equal [string first = $text $i]
        if {$equal < 0} {
            error "property text '[string range $text $i end]' has no '='"
        }
        set key [string range $text $i [expr {$equal - 1}]]
        if {$key eq "" || [regexp {\s} $key]} {
            error "property name '$key' is not a single word"
        }
        set i [expr {$equal + 1}]

        # read a quoted or a bare value
        if {[string index $text $i] eq "\""} {
            incr i
            set value ""
            while {1} {
                if {$i >= $length} {
                    error "property $key has an unclosed quote"
                }
                set char [string index $text $i]
                if {$char eq "\\" && $i + 1 < $length} {
                    append value [string index $text [expr {$i + 1}]]
                    incr i 2
                    continue
                }
                if {$char eq "\""} {
                    incr i
                    break
                }
                append value $char
                incr i
            }
        } else {
            # xschem escapes braces in bare values
            set value ""
            while {$i < $length && ![string is space [string index $text $i]]} {
                set char [string index $text $i]
                if {$char eq "\\" && $i + 1 < $length} {
                    incr i
                    set char [string index $text $i]
                }
                append value $char
                incr i
            }
        }
        dict set properties $key $value
    }
    return $properties
}

# Return a dict of instance name to {symbol properties}
proc ::cumsize::schematic::instances {path} {
    if {![file readable $path]} {
        error "$path: schematic not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result [dict create]
    set record ""
    set number 0
    set first 0
    foreach line [split $text \n] {
        incr number
        if {$record eq ""} {
            if {![string match "C \{*" $line]} continue
            set first $number
        }
        append record $line \n
        if {![info complete $record]} continue

        if {[catch {llength $record} count] || $count != 7} {
            error "$path:$first: instance record cannot be parsed"
        }
        lassign $record tag symbol x y rotation flip text
        if {[catch {parse_properties $text} properties]} {
            error "$path:$first: $properties"
        }
        if {![dict exists $properties name]} {
            error "$path:$first: instance of $symbol has no name"
        }
        set name [dict get $properties name]
        if {[dict exists $result $name]} {
            error "$path:$first: instance name $name is used twice"
        }
        dict set result $name [dict create symbol $symbol properties $properties]
        set record ""
    }
    if {$record ne ""} {
        error "$path:$first: instance record is cut off"
    }
    return $result
}

# Return one property of one instance, which must exist
proc ::cumsize::schematic::property {path instance key} {
    set all [instances $path]
    if {![dict exists $all $instance]} {
        error "$path: no instance $instance"
    }
    set properties [dict get $all $instance properties]
    if {![dict exists $properties $key]} {
        error "$path: instance $instance has no property $key"
    }
    return [dict get $properties $key]
}

# Return a positive number property, in the schematic's units
proc ::cumsize::schematic::size {path instance key} {
    set value [property $path $instance $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "$path: instance $instance property $key is '$value', not a positive number"
    }
    return $value
}

# Return a positive whole-number property, such as a finger count
proc ::cumsize::schematic::count {path instance key} {
    set value [property $path $instance $key]
    if {![string is integer -strict $value] || $value <= 0} {
        error "$path: instance $instance property $key is '$value', not a positive whole number"
    }
    return $value
}
