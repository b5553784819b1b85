# LDO sizer tests

source [file join $::cumsize_root lib cumsize.tcl]
set launcher [file join $::cumsize_root bin cumsize]
set spec [file join $::cumsize_root spec ldo_1v2.tcl]
set scratch [file join $::cumsize_root build tests ldo]
file delete -force $scratch
file mkdir $scratch

# Run the launcher and return its exit status and output
proc run_cumsize {args} {
    set status 0
    if {[catch {exec tclsh $::launcher {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# Write a copy of the spec with lines changed
proc edit_spec {name args} {
    set channel [open $::spec r]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $args {
        if {[regsub -line -- $pattern $text $replacement text] != 1} {
            error "pattern '$pattern' is not in the spec exactly once"
        }
    }
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Size from a spec into the scratch folder
proc size_into {name specfile args} {
    set out [file join $::scratch $name.sch]
    file delete -force $out
    lassign [run_cumsize size ldo -spec $specfile -out $out -report [file join $::scratch $name.md] {*}$args] status output
    return [list $status $output [file exists $out]]
}

# gm3 window

test ldo-window-low-inside {gm3 just above gm1/(gmp*R2) is accepted} -body {
    cumsize::ldo::check_window 1.01e-6 1e-6 1e-5 tt
} -result {}

test ldo-window-low-outside {gm3 just under gm1/(gmp*R2) is refused with both bounds and the value} -body {
    cumsize::ldo::check_window 0.99e-6 1e-6 1e-5 tt
} -returnCodes error -result {gm3 = 0.99 uS at tt is outside the window gm1/(gmp*R2) = 1 uS < gm3 < gm2/2 = 10 uS}

test ldo-window-high-inside {gm3 just under gm2/2 is accepted} -body {
    cumsize::ldo::check_window 0.99e-5 1e-6 1e-5 ss_cold
} -result {}

test ldo-window-high-outside {gm3 just above gm2/2 is refused with both bounds and the value} -body {
    cumsize::ldo::check_window 1.01e-5 1e-6 1e-5 ss_cold
} -returnCodes error -result {gm3 = 10.1 uS at ss_cold is outside the window gm1/(gmp*R2) = 1 uS < gm3 < gm2/2 = 10 uS}

test ldo-gm3-unreachable {a gm3 fraction that no pull-down ratio reaches is refused} -body {
    cumsize::ldo::pulldown_ratio [cumsize::spec::read $spec [file join $::cumsize_root signoff ldo.limits.toml]] 2.0
} -returnCodes error -match glob -result {gm3_fraction 2 cannot be reached*}

test ldo-gm3-refused {a spec asking for gm3 above gm2/2 is refused and writes no schematic} -body {
    lassign [size_into refused [edit_spec refused {^choose gm3_fraction .*$} {choose gm3_fraction 0.6}]] status output written
    list $status [regexp {gm3 = [0-9.]+ uS at tt is outside the window gm1/\(gmp\*R2\) = [0-9.e-]+ uS < gm3 < gm2/2 = [0-9.]+ uS} $output] $written
} -result {1 1 0}

# Worst-case picks, in both orders

test ldo-worst-orders {the least phase margin is picked whichever corner comes first} -body {
    set a {corner tt pm 62.0}
    set b {corner ss_cold pm 48.5}
    list [dict get [cumsize::ldo::worst [list $a $b] pm] corner] [dict get [cumsize::ldo::worst [list $b $a] pm] corner]
} -result {ss_cold ss_cold}

test ldo-worst-headroom {the least headroom is picked whichever device comes first} -body {
    set a {device M01 margin 0.041}
    set b {device MR margin 0.164}
    list [dict get [cumsize::ldo::worst [list $a $b] margin] device] [dict get [cumsize::ldo::worst [list $b $a] margin] device]
} -result {M01 M01}

test ldo-greatest-orders {the widest pass device that dropout needs is picked whichever corner comes first} -body {
    set a {corner tt width 423.0}
    set b {corner ss_cold width 584.0}
    list [dict get [cumsize::ldo::greatest [list $a $b] width] corner] [dict get [cumsize::ldo::greatest [list $b $a] width] corner]
} -result {ss_cold ss_cold}

test ldo-worst-garbled {a record without the key is refused} -body {
    cumsize::ldo::worst [list {corner tt pm 50} {corner ss_cold}] pm
} -returnCodes error -match glob -result {record 'corner ss_cold' has no number for pm}

# Refusals of the command

test ldo-spec-missing {a missing spec is refused} -body {
    lassign [size_into missing [file join $scratch nothing.tcl]] status output written
    list $status [string match "*nothing.tcl: spec not found*" $output] $written
} -result {1 1 0}

test ldo-spec-garbled {a spec that does not parse is refused with its line} -body {
    lassign [size_into garbled [edit_spec garbled {^choose cm .*$} "choose cm \{2p"]] status output written
    list $status [string match "*garbled.tcl:*" $output] $written
} -result {1 1 0}

test ldo-spec-unknown-command {a spec that calls a command outside the spec language is refused} -body {
    lassign [size_into command [edit_spec command {^choose cm .*$} {exec rm -rf /tmp/nothing}]] status output written
    list $status [string match {*invalid command name "exec"*} $output] $written
} -result {1 1 0}

test ldo-spec-limit {a spec that restates a limit is refused} -body {
    lassign [size_into limit [edit_spec limit {^choose cm .*$} "choose cm 2p\nchoose iq 10u"]] status output written
    list $status [string match "*'iq' is a row of ldo.limits.toml; a spec never restates a limit*" $output] $written
} -result {1 1 0}

test ldo-spec-number {a choice that is not a number is refused} -body {
    lassign [size_into number [edit_spec number {^choose cm .*$} {choose cm two}]] status output written
    list $status [string match "*cm 'two' is not a number*" $output] $written
} -result {1 1 0}

test ldo-spec-block {a spec for another block is refused} -body {
    lassign [size_into other [edit_spec other {^block ldo$} {block nokit}]] status output written
    list $status [string match "*the spec is for block 'nokit', not ldo*" $output] $written
} -result {1 1 0}

test ldo-block-unknown {an unknown block is refused} -body {
    lassign [run_cumsize size nokit -spec $spec] status output
    list $status [string match "*unknown block 'nokit'*" $output]
} -result {2 1}

test ldo-table-missing {a missing table is refused with its file} -body {
    file mkdir [file join $scratch empty]
    lassign [size_into tables $spec -tables [file join $scratch empty]] status output written
    list $status [string match "*sky130_fd_pr__nfet_01v8.tt.tsv: table not found*" $output] $written
} -result {1 1 0}

# Symbol

test ldo-symbol-pins {the symbol's pins equal the schematic's ports} -body {
    set pins {}
    set channel [open [file join $::cumsize_root blocks ldo xschem ldo.sym] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^B 5 .*\{name=(\S+) dir=} $line -> pin]} {lappend pins $pin}
    }
    close $channel
    set ports {}
    dict for {name entry} [cumsize::schematic::instances [file join $::cumsize_root blocks ldo xschem ldo.sch]] {
        if {[string match *pin.sym [dict get $entry symbol]] && ![string match *lab_pin.sym [dict get $entry symbol]]} {
            lappend ports [dict get $entry properties lab]
        }
    }
    list [lsort $pins] [lsort $ports] [llength $pins]
} -result {{GND SNS VIN VOUT VREF} {GND SNS VIN VOUT VREF} 5}

# Second simulation of the sizing: .op at tt and ss_cold

# Run one operating-point deck and return {load {vout V devices {NAME {id gm ...}}}}
proc run_op {corner} {
    set run [file join $::scratch op_$corner]
    file delete -force $run
    file mkdir $run
    set channel [open [file join $::cumsize_root tests cases ldo_op op_$corner.spice] r]
    set text [string map [list @ROOT@ $::cumsize_root @PDK_ROOT@ $::env(PDK_ROOT)] [read $channel]]
    close $channel
    set channel [open [file join $run op.spice] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set here [pwd]
    cd $run
    # Keep stderr apart, because ngspice buffers stdout and a merged note can split a figure line
    set status [catch {exec ngspice -b op.spice 2> ngspice.err} output]
    set channel [open ngspice.err r]
    append output \n [read $channel]
    close $channel
    cd $here
    if {$status || [regexp -nocase {error} $output]} {
        error "ngspice .op at $corner failed: [string range $output end-600 end]"
    }
    set result [dict create]
    set load ""
    foreach line [split $output \n] {
        if {[regexp {^load (\S+)$} $line -> load]} continue
        if {[regexp {^vout = (\S+)$} $line -> value]} {
            dict set result $load vout $value
        } elseif {[regexp {^(\S+) (id|gm|vds|vdsat|vgs|vth) = (\S+)$} $line -> device quantity value]} {
            if {![string is double -strict $value]} {
                error "ngspice printed '$value' for $device $quantity at $corner"
            }
            dict set result $load devices $device $quantity $value
        }
    }
    if {[dict size $result] != 2} {
        error "the .op deck at $corner printed [dict size $result] loads, not 2"
    }
    return $result
}

# Read the sizer's predicted operating points
proc predicted {} {
    set path [file join $::cumsize_root build ldo sizing.tsv]
    if {![file readable $path]} {
        error "$path is missing: run make check-sizing first"
    }
    set channel [open $path r]
    set rows [lrange [split [string trim [read $channel]] \n] 2 end]
    close $channel
    set result [dict create]
    foreach row $rows {
        lassign [split $row \t] corner iload device id gm
        dict set result $corner $iload $device [dict create id $id gm $gm]
    }
    return $result
}

# Compare predictions with the simulation and print every device
proc compare_op {corner} {
    set simulated [run_op $corner]
    set predictions [predicted]
    set misses {}
    foreach {load key} {50u 5e-05 10m 0.01} {
        set vout [dict get $simulated $load vout]
        puts [format "  %s %s: VOUT = %.4f V (%.2f%% from 1.2 V)" $corner $load $vout [expr {100 * ($vout / 1.2 - 1)}]]
        if {abs($vout / 1.2 - 1) > 0.03} {
            lappend misses "VOUT $load"
        }
        dict for {device values} [dict get $simulated $load devices] {
            set vds [expr {abs([dict get $values vds])}]
            set vdsat [expr {abs([dict get $values vdsat])}]
            set vgs [expr {abs([dict get $values vgs])}]
            set vth [expr {abs([dict get $values vth])}]
            set region [expr {$vds < $vdsat ? "triode" : $vgs < $vth ? "weak inversion" : "saturation"}]
            set id [expr {abs([dict get $values id])}]
            set line [format "    %-5s id %9.4g A  gm %9.4g S  %s" $device $id [dict get $values gm] $region]
            if {[dict exists $predictions $corner $key $device]} {
                set p [dict get $predictions $corner $key $device]
                foreach quantity {id gm} value [list $id [dict get $values gm]] {
                    set ratio [expr {[dict get $p $quantity] / max($value, 1e-30)}]
                    append line [format "  %s ratio %.3f" $quantity $ratio]
                    if {$ratio > 1.41 || $ratio < 1 / 1.41} {
                        lappend misses "$device $quantity $load"
                        append line " MISS"
                    }
                }
            }
            puts $line
        }
    }
    return $misses
}

test ldo-op-tt {at tt, VOUT lies within 3% and every predicted current and gm within 1.41 of ngspice} -body {
    compare_op tt
} -result {}

test ldo-op-ss-cold {at ss_cold, VOUT lies within 3% and every predicted current and gm within 1.41 of ngspice} -body {
    compare_op ss_cold
} -result {}

# Device laws of the load-step integration

set small_table [cumsize::table::load [file join $::cumsize_root tests cases table_reader small.tsv]]

test ldo-law-between {a law reads the same current as the table search between grid points, 2 nA by hand} -body {
    set law [cumsize::ldo::law $small_table 0.5]
    set fast [cumsize::ldo::law_current $law 2.0 0.3 0.45]
    set searched [cumsize::ldo::current $small_table 0.5 2.0 0.3 0.45]
    list [expr {abs($fast / 2e-9 - 1) < 1e-9}] [expr {abs($searched / 2e-9 - 1) < 1e-9}]
} -result {1 1}

test ldo-law-below {below the lowest |VDS| a law falls linearly, or with a thermal voltage as 1 - exp(-VDS/Ut)} -body {
    set linear [cumsize::ldo::law_current [cumsize::ldo::law $small_table 0.5] 2.0 0.3 0.15]
    set weak [cumsize::ldo::law_current [cumsize::ldo::law $small_table 0.5 0.026] 2.0 0.3 0.15]
    set expected [expr {2e-9 * (1 - exp(-0.15 / 0.026)) / (1 - exp(-0.3 / 0.026))}]
    list [expr {abs($linear / 1e-9 - 1) < 1e-9}] [expr {abs($weak / $expected - 1) < 1e-9}]
} -result {1 1}

test ldo-law-uneven {a sweep whose |VGS| steps are uneven is refused} -body {
    set table $small_table
    set sweep [dict get $table sweeps {0.5 0.6}]
    lset sweep 1 0 0.201
    dict set table sweeps {0.5 0.6} $sweep
    cumsize::ldo::law $table 0.5
} -returnCodes error -match glob -result {*|VGS| steps are uneven at L=0.5 |VDS|=0.6, row 2}

test ldo-law-even {a step within a microvolt of the grid is accepted} -body {
    set table $small_table
    set sweep [dict get $table sweeps {0.5 0.6}]
    lset sweep 1 0 0.2000001
    dict set table sweeps {0.5 0.6} $sweep
    dict get [cumsize::ldo::law $table 0.5] count
} -result 4

test ldo-mim-one-unit {a capacitor just under the largest 30 um unit is one square} -body {
    lassign [cumsize::ldo::mim_array 1.82e-12] side count
    list $count $side [format %.4f [expr {($count * (2 * $side * $side + 0.76 * $side)) / 1820.0}]]
} -result {1 29.98 1.0002}

test ldo-mim-two-units {a capacitor just past the largest unit is split into two equal squares} -body {
    lassign [cumsize::ldo::mim_array 1.83e-12] side count
    list $count $side [format %.4f [expr {($count * (2 * $side * $side + 0.76 * $side)) / 1830.0}]]
} -result {2 21.20 1.0000}

test ldo-mim-four-units {6.09 pF takes four units of 27.4 um} -body {
    lassign [cumsize::ldo::mim_array 6.09e-12] side count
    list $count $side
} -result {4 27.40}
