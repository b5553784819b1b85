# Specification limits and corners

namespace eval ::cumsize::limits {
    variable processes {tt ss ff sf fs}
}

# Return the corners of a limits file as a list of dicts
proc ::cumsize::limits::corners {path} {
    set document [::cumsize::toml::read $path]
    if {![dict exists $document corner]} {
        error "$path: no \[\[corner\]\] is defined"
    }
    set result {}
    foreach corner [dict get $document corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        set name [dict get $corner name]
        if {[dict get $corner process] ni $::cumsize::limits::processes} {
            error "$path: corner $name has an unknown process '[dict get $corner process]'"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$path: corner $name has $key '[dict get $corner $key]', not a number"
            }
        }
        lappend result $corner
    }
    return $result
}

# Resolve a corner name or a bare process to its process and temperature
proc ::cumsize::limits::corner {path name} {
    variable processes
    if {[file readable $path]} {
        foreach corner [corners $path] {
            if {[dict get $corner name] eq $name} {
                return $corner
            }
        }
    }
    if {$name in $processes} {
        return [dict create name $name process $name temp 27]
    }
    set known $processes
    if {[file readable $path]} {
        foreach corner [corners $path] {
            lappend known [dict get $corner name]
        }
    }
    error "unknown corner '$name': expected one of [join [lsort -unique $known] {, }]"
}
