# Schematic writer through xschem in batch

namespace eval ::cumsize::xschem {}

# Set instance properties of a schematic and save it as another file
#
# xschem runs with -q and --command, because --script with -q printed nothing
# and -n quits before the commands run. Each property is read back after the
# save, so a command that xschem ignored fails here.
proc ::cumsize::xschem::set_properties {input output changes} {
    if {![file readable $input]} {
        error "$input: schematic not found"
    }
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set rcfile [file join $root $kit libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        error "kit $kit has no xschemrc under PDK_ROOT=$root"
    }
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }

    set input [file normalize $input]
    set output [file normalize $output]
    set log [file rootname $output].xschem.log
    set commands [list [list xschem load $input]]
    dict for {instance properties} $changes {
        dict for {key value} $properties {
            lappend commands [list xschem setprop instance $instance $key $value fast]
        }
    }
    lappend commands [list xschem saveas $output]
    set script "set log \[open [list $log] w\]\n"
    foreach command $commands {
        append script "if {\[catch [list $command] message\]} {puts \$log [list "failed: $command"]; puts \$log \$message}\n"
    }
    append script "close \$log\n"

    file delete -force $output $log
    if {[catch {exec xschem -x -q --rcfile $rcfile --tcl {set undo_type memory} --command $script 2>@1} message]} {
        error "xschem failed on $input: $message"
    }
    if {![file exists $log]} {
        error "xschem ran no command on $input"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[string trim $text] ne ""} {
        error "xschem on $input: [string trim $text]"
    }
    if {![file exists $output]} {
        error "xschem wrote no $output"
    }

    # read every property back
    set instances [::cumsize::schematic::instances $output]
    dict for {instance properties} $changes {
        if {![dict exists $instances $instance]} {
            error "$output: instance $instance is missing after the save"
        }
        dict for {key value} $properties {
            set written [dict get $instances $instance properties]
            if {![dict exists $written $key] || [dict get $written $key] ne $value} {
                error "$output: instance $instance property $key did not take the value $value"
            }
        }
    }
    file delete -force $log
    return $output
}
