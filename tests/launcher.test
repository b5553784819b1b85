# Launcher tests

set launcher [file join $::cumsize_root bin cumsize]

# Run the launcher and return its exit status and output
proc run_launcher {args} {
    set status 0
    if {[catch {exec tclsh $::launcher {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status -1}
    }
    return [list $status $output]
}

test launcher-unknown {an unknown subcommand exits non-zero with the usage} -body {
    lassign [run_launcher frobnicate] status output
    list [expr {$status != 0}] [string match "*unknown command 'frobnicate'*" $output] \
        [string match "*usage: cumsize*" $output]
} -result {1 1 1}

test launcher-empty {no subcommand exits non-zero with the usage} -body {
    lassign [run_launcher] status output
    list [expr {$status != 0}] [string match "*usage: cumsize*" $output]
} -result {1 1}

test launcher-unbuilt {a subcommand not built yet exits non-zero and says so} -body {
    set results {}
    foreach command {datasheet run mc} {
        lassign [run_launcher $command ldo] status output
        lappend results [expr {$status != 0 && [string match "*'$command' is not built yet*" $output]}]
    }
    set results
} -result {1 1 1}

test launcher-braces {a braced list left open is refused} -body {
    lassign [run_launcher table -device sky130_fd_pr__nfet_01v8 -L \{0.5 1 -corner tt] status output
    list $status [string match "*the list '\{0.5 1 -corner tt' is not closed*" $output]
} -result {2 1}

test launcher-help {help exits zero with the usage} -body {
    lassign [run_launcher help] status output
    list $status [string match "*usage: cumsize*" $output]
} -result {0 1}
