# Table of every row at every corner

namespace eval ::cumsize::corners {}

# Read sign-off's values.csv into rows of {row corner value unit}
proc ::cumsize::corners::read_values {path} {
    if {![file readable $path]} {
        error "$path: missing (run signoff run signoff/ldo.toml first)"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header '[lindex $lines 0]' is not row,where,value,unit,netlist"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path:$number: line '$line' has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path:$number: value '$value' is not a number"
        }
        # a figure of the whole layout, such as its area, has no corner
        set corner [lindex [split $where] 0]
        if {[string match "the *" $where]} {set corner layout}
        lappend result [list $row $corner $value $unit]
    }
    return $result
}

# Worst value of each row at each corner, by the direction of its limit
proc ::cumsize::corners::worst {values limits} {
    set direction [dict create]
    foreach spec [dict get $limits spec] {
        set name [dict get $spec name]
        dict set direction $name [expr {[dict exists $spec min] ? "min" : "max"}]
    }
    set result [dict create]
    foreach item $values {
        lassign $item row corner value unit
        if {![dict exists $direction $row]} {
            error "row '$row' is not in the limits"
        }
        if {[dict exists $result $row $corner]} {
            set old [dict get $result $row $corner]
            if {[dict get $direction $row] eq "min" ? $value >= $old : $value <= $old} continue
        }
        dict set result $row $corner $value
    }
    return $result
}

# Markdown table: one line a row, one column a corner
#
# The rows of the project's own configuration follow those of the limits.
proc ::cumsize::corners::table {path limits_path {config_path ""}} {
    set limits [::cumsize::toml::read $limits_path]
    if {$config_path ne ""} {
        set config [::cumsize::toml::read $config_path]
        if {[dict exists $config spec]} {
            dict set limits spec [concat [dict get $limits spec] [dict get $config spec]]
        }
    }
    set corners [lmap corner [dict get $limits corner] {dict get $corner name}]
    set values [read_values $path]
    set worst [worst $values $limits]

    # corners that the project adds to the limits follow theirs
    foreach item $values {
        if {[lindex $item 1] ni $corners} {
            lappend corners [lindex $item 1]
        }
    }
    set text "| Row | Limit | [join $corners { | }] |\n|---|---|[string repeat ---| [llength $corners]]\n"
    foreach spec [dict get $limits spec] {
        set name [dict get $spec name]
        if {![dict exists $worst $name]} continue
        set limit [expr {[dict exists $spec min] ? "at least [dict get $spec min]" : [dict exists $spec max] ? "at most [dict get $spec max]" : "none"}]
        append limit " [dict get $spec unit]"
        set cells {}
        foreach corner $corners {
            lappend cells [expr {[dict exists $worst $name $corner] ? [format %.4g [dict get $worst $name $corner]] : "-"}]
        }
        append text "| $name | [string trim $limit] | [join $cells { | }] |\n"
    }
    return $text
}
