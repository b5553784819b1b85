# cumsize package

namespace eval ::cumsize {
    variable library [file dirname [file normalize [info script]]]
    variable root [file dirname $library]
}

source [file join $::cumsize::library options.tcl]
source [file join $::cumsize::library schematic.tcl]
source [file join $::cumsize::library toml.tcl]
source [file join $::cumsize::library limits.tcl]
source [file join $::cumsize::library table.tcl]
source [file join $::cumsize::library spec.tcl]
source [file join $::cumsize::library smallsignal.tcl]
source [file join $::cumsize::library fit.tcl]
source [file join $::cumsize::library xschem.tcl]
source [file join $::cumsize::library ldo.tcl]
source [file join $::cumsize::library mcstats.tcl]
source [file join $::cumsize::library corners.tcl]

# Subcommands and what each does
namespace eval ::cumsize {
    variable commands {
        table     {built 1 about "sweep a device in ngspice and write its gm/ID table"}
        size      {built 1 about "size a block from its spec and write the schematic"}
        datasheet {built 0 about "write the CACE datasheet of a block"}
        run       {built 0 about "characterise a block over corners and temperatures"}
        mc        {built 0 about "run Monte Carlo mismatch samples of a block"}
        mcstats   {built 1 about "print mean, sigma and margin of sign-off's mismatch samples"}
        corners   {built 1 about "print the worst of every row at every corner from sign-off's values"}
    }
}

proc ::cumsize::usage {} {
    variable commands
    set text "usage: cumsize COMMAND ARGUMENTS\n\ncommands:\n"
    dict for {name entry} $commands {
        append text [format "  %-10s %s\n" $name [dict get $entry about]]
    }
    return $text
}

# Rejoin a braced list that a shell split into words, as in -L {0.5 1 2}
proc ::cumsize::join_braces {words} {
    set result {}
    set group ""
    set open 0
    foreach word $words {
        if {!$open && [string index $word 0] eq "\{"} {
            set open 1
            set group [string range $word 1 end]
        } elseif {$open} {
            append group " " $word
        } else {
            lappend result $word
            continue
        }
        if {[string index $group end] eq "\}"} {
            lappend result [string trim [string range $group 0 end-1]]
            set open 0
        }
    }
    if {$open} {
        error "the list '\{$group' is not closed with '\}'"
    }
    return $result
}

# Dispatch one command line and return the exit status
proc ::cumsize::main {arguments} {
    variable commands
    set command [lindex $arguments 0]
    if {$command eq "" || $command in {help -h --help}} {
        puts [usage]
        return [expr {$command eq "" ? 2 : 0}]
    }
    if {![dict exists $commands $command]} {
        puts stderr "cumsize: unknown command '$command'"
        puts stderr [usage]
        return 2
    }
    if {![dict get $commands $command built]} {
        puts stderr "cumsize: '$command' is not built yet"
        return 3
    }
    if {[catch {join_braces [lrange $arguments 1 end]} words]} {
        puts stderr "cumsize $command: $words"
        return 2
    }
    return [::cumsize::$command {*}$words]
}

# Sweep a device into a gm/ID table
proc ::cumsize::table {args} {
    if {[catch {::cumsize::table::generate {*}$args} message]} {
        puts stderr "cumsize table: $message"
        return 1
    }
    return 0
}

# Print the statistics of sign-off's mismatch samples of the dc bench
proc ::cumsize::mcstats {args} {
    set folder [expr {[llength $args] > 0 ? [lindex $args 0] : [file join $::cumsize::root build signoff ldo spec dc]}]
    set predictions [file join $::cumsize::root build ldo sizing_predictions.tsv]
    if {[catch {::cumsize::mcstats::report $folder $predictions} message]} {
        puts stderr "cumsize mcstats: $message"
        return 1
    }
    puts -nonewline $message
    return 0
}

# Print the worst of every row at every corner
proc ::cumsize::corners {args} {
    set values [expr {[llength $args] > 0 ? [lindex $args 0] : [file join $::cumsize::root build signoff ldo spec values.csv]}]
    set limits [file join $::cumsize::root signoff ldo.limits.toml]
    set config [file join $::cumsize::root signoff ldo.toml]
    if {[catch {::cumsize::corners::table $values $limits $config} message]} {
        puts stderr "cumsize corners: $message"
        return 1
    }
    puts -nonewline $message
    return 0
}

# Size a block from its spec
proc ::cumsize::size {args} {
    set block [lindex $args 0]
    if {$block ne "ldo"} {
        puts stderr "cumsize size: unknown block '$block': expected ldo"
        return 2
    }
    if {[catch {::cumsize::ldo::command {*}[lrange $args 1 end]} message]} {
        puts stderr "cumsize size ldo: $message"
        return 1
    }
    return 0
}

package provide cumsize 0.1
