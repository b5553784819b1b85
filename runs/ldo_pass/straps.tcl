#!/usr/bin/env tclsh
# Pass array strap drop

namespace eval ::straps {}

# Sort the pieces of one net of an extracted netlist
#   A piece joined to the pin through resistors under limit ohms only is
#   metal (straps, vias and contacts to metal); the kit's diffusion contact
#   branches are above 90 ohm, so the rest lies on the device side.
#   returns a dict of lower-case node name to metal, terminal or device
proc ::straps::pieces {path net limit} {
    if {![file readable $path]} {
        error "$path: extracted netlist not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set pin [string tolower $net]
    set links [dict create]
    set roles [dict create]
    set devices 0
    foreach line $lines {
        if {[regexp -nocase {^X\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__[np]fet} $line -> drain source]} {
            incr devices
            foreach node [list $drain $source] {
                set node [string tolower $node]
                if {$node eq $pin || [string match "${pin}__*" $node]} {dict set roles $node terminal}
            }
        } elseif {[regexp -nocase {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            if {![string is double -strict $value]} {
                error "$path: resistor line '$line' has no value"
            }
            if {$value < $limit} {
                dict lappend links [string tolower $a] [string tolower $b]
                dict lappend links [string tolower $b] [string tolower $a]
            }
        }
    }
    if {$devices == 0} {
        error "$path: no transistor in the extracted netlist"
    }

    # walk the metal from the pin
    set metal [dict create $pin 1]
    set queue [list $pin]
    while {[llength $queue] > 0} {
        set node [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {![dict exists $links $node]} continue
        foreach next [dict get $links $node] {
            if {![dict exists $metal $next]} {
                dict set metal $next 1
                lappend queue $next
            }
        }
    }
    if {[dict size $metal] < 2} {
        error "$path: the pin $net reaches no metal piece"
    }
    dict for {node -} $metal {
        if {![dict exists $roles $node]} {dict set roles $node metal}
    }
    return $roles
}

# Read the node voltages that ngspice's print all wrote
proc ::straps::voltages {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} continue
        if {[string match "*#*" $name] || [string match "*(*" $name]} continue
        if {![string is double -strict $value]} {
            error "node $name has the value '$value', not a number"
        }
        dict set result [string tolower $name] $value
    }
    if {[dict size $result] == 0} {
        error "the simulation printed no node voltage"
    }
    return $result
}

# Return the largest drop from the pin over the pieces of one net, by class
#   sense is +1 where current flows from the pin into the net (VIN) and -1
#   where it flows out (VOUT)
proc ::straps::drops {roles voltages net sense} {
    # classes are metal, terminal and device (the rest of the net)
    set pin [string tolower $net]
    if {![dict exists $voltages $pin]} {
        error "no voltage for the pin $net"
    }
    set reference [dict get $voltages $pin]
    set result [dict create]
    dict for {node value} $voltages {
        if {![string match "x1.${pin}__*" $node] && ![string match "x1.${pin}" $node]} continue
        set local [string range $node 3 end]
        set class device
        if {[dict exists $roles $local]} {set class [dict get $roles $local]}
        set drop [expr {$sense * ($reference - $value)}]
        dict incr result $class,count
        if {![dict exists $result $class,drop] || $drop > [dict get $result $class,drop]} {
            dict set result $class,drop $drop
            dict set result $class,node $local
        }
    }
    if {![dict exists $result metal,count]} {
        error "no metal piece of net $net in the simulation"
    }
    return $result
}

# Count the nets whose metal drops more than the budget (mV)
proc ::straps::over {results budget} {
    set count 0
    dict for {net result} $results {
        if {[dict get $result metal,drop] * 1e3 > $budget} {incr count}
    }
    return $count
}

# Run the deck and print the table
proc ::straps::main {deck netlist budget} {
    puts "straps: simulating [file tail $deck]"
    set here [pwd]
    set errors [file normalize [file join [file dirname $netlist] straps.ngspice.err]]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b [file tail $deck] 2> $errors} text]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: $text"
    }
    set volts [voltages $text]
    set results [dict create]
    puts "| Net | Pieces | Largest drop from the pin (mV) | Node |"
    puts "|---|---|---|---|"
    foreach {net sense} {VIN 1 VOUT -1} {
        set result [drops [pieces $netlist $net 50.0] $volts $net $sense]
        dict set results $net $result
        foreach class {metal terminal device} {
            if {![dict exists $result $class,count]} continue
            puts [format "| %s | %d %s | %.2f | %s |" $net [dict get $result $class,count] $class \
                [expr {[dict get $result $class,drop] * 1e3}] [dict get $result $class,node]]
        }
    }
    set count [over $results $budget]
    if {$count > 0} {
        puts "straps: $count net(s) drop more than $budget mV in their metal"
        return 1
    }
    puts "straps: the metal of VIN and VOUT drops at most $budget mV"
    return 0
}

# Run on the pass array, or on the cell that the first argument names
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    set cell [expr {$argc > 0 ? [lindex $argv 0] : "ldo_pass"}]
    if {[catch {::straps::main [file join $root tests cases straps ${cell}_straps.spice] \
            [file join $root build extracted $cell.spice] 5.0} status]} {
        puts stderr "straps: $status"
        exit 1
    }
    exit $status
}
