# cumsize package

namespace eval ::cumsize {
    variable library [file dirname [file normalize [info script]]]
    variable root [file dirname $library]
}

source [file join $::cumsize::library schematic.tcl]

# Subcommands and what each does
namespace eval ::cumsize {
    variable commands {
        table     {built 0 about "sweep a device in ngspice and write its gm/ID table"}
        size      {built 0 about "size a block from its spec and write the schematic"}
        datasheet {built 0 about "write the CACE datasheet of a block"}
        run       {built 0 about "characterise a block over corners and temperatures"}
        mc        {built 0 about "run Monte Carlo mismatch samples of a block"}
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
    return [::cumsize::$command {*}[lrange $arguments 1 end]]
}

package provide cumsize 0.1
