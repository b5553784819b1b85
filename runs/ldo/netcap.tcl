#!/usr/bin/env tclsh
# Net capacitance of an extracted netlist

namespace eval ::netcap {}

# Return the net that a node of the extracted netlist belongs to
#   Magic names the pieces of a net NET__PIECE, and signoff keeps NET for one of them
proc ::netcap::net {node} {
    set index [string first __ $node]
    if {$index > 0} {set node [string range $node 0 [expr {$index - 1}]]}
    return [string toupper $node]
}

# Sum the wiring capacitors on the pieces of one net, by the net at the other end
#   returns a dict of other net to farads
proc ::netcap::wiring {path net} {
    if {![file readable $path]} {
        error "$path: extracted netlist not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set wanted [string toupper $net]
    set result [dict create]
    set seen 0
    foreach line $lines {
        if {![regexp -nocase {^C} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
            error "$path: capacitor line '$line' cannot be read"
        }
        lassign $words - a b value
        set first [net $a]
        set second [net $b]
        if {$first eq $wanted && $second eq $wanted} continue
        if {$first eq $wanted} {
            dict set result $second [expr {[dict exists $result $second] ? [dict get $result $second] + $value : $value}]
            incr seen
        } elseif {$second eq $wanted} {
            dict set result $first [expr {[dict exists $result $first] ? [dict get $result $first] + $value : $value}]
            incr seen
        }
    }
    if {$seen == 0} {
        error "$path: no wiring capacitor touches net $net"
    }
    return $result
}

# Print the table of a few nets
proc ::netcap::main {path nets} {
    puts "| Net | Total (fF) | Largest parts (fF) |"
    puts "|---|---|---|"
    foreach net $nets {
        set parts [wiring $path $net]
        set total 0.0
        dict for {other value} $parts {set total [expr {$total + $value}]}
        set sorted [lsort -real -decreasing -stride 2 -index 1 $parts]
        set largest {}
        foreach {other value} [lrange $sorted 0 7] {
            lappend largest [format "%s %.2f" $other [expr {$value * 1e15}]]
        }
        puts [format "| %s | %.2f | %s |" $net [expr {$total * 1e15}] [join $largest ", "]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 2} {
        puts stderr "usage: netcap.tcl NETLIST NET ..."
        exit 2
    }
    if {[catch {::netcap::main [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "netcap: $message"
        exit 1
    }
}
