# Command option parsing

namespace eval ::cumsize {}

# Merge -key value pairs into a dict of defaults, refusing unknown keys
proc ::cumsize::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: $arguments"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option '$key': expected one of [join [dict keys $defaults] {, }]"
        }
        dict set defaults $key $value
    }
    return $defaults
}
