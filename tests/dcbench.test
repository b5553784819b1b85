# Operating points of the dc bench

set dc_cases [file join $::cumsize_root tests cases dc_points]
set dc_scratch [file join $::cumsize_root build tests dcbench]
file delete -force $dc_scratch
file mkdir $dc_scratch

# Read a file whole
proc dc_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Take the top level of the netlisted dc bench: sources, loads, parameters and measurements
proc dc_bench_body {} {
    set path [file join $::cumsize_root build ldo benches dc.spice]
    if {![file readable $path]} {
        error "$path is missing: run make build/ldo/benches/dc.spice first"
    }
    set text [dc_read $path]
    set first [string first "**.subckt tb_dc\n" $text]
    set last [string first "**.ends" $text]
    if {$first < 0 || $last < $first} {
        error "$path has no top level between **.subckt tb_dc and **.ends"
    }
    set lines {}
    foreach line [split [string range $text $first [expr {$last - 1}]] \n] {
        if {![string match "\\*\\**" $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Put the current bench into the sample's deck in place of the bench signoff ran
proc dc_sample_deck {name} {
    set text [string map [list @PDK_ROOT@ $::env(PDK_ROOT)] [dc_read [file join $::dc_cases $name.spice]]]
    set include ".include cells.spice\n"
    set first [string first $include $text]
    set last [string first ".endc\n" $text]
    if {$first < 0 || $last < $first} {
        error "$name.spice has no bench between .include cells.spice and .endc"
    }
    set head [string range $text 0 [expr {$first + [string length $include] - 1}]]
    set tail [string range $text [expr {$last + 6}] end]
    return "$head[dc_bench_body]\n$tail"
}

# Wrap the current bench around a stand-in for the regulator
#   A stand-in has only the regulator's ports, so the bench's hints for the
#   regulator's inner nets are dropped and the hint on VOUT is kept.
proc dc_stand_in_deck {name} {
    set body [dc_bench_body]
    regsub -all -line {^\.nodeset v\(vout\)=1\.2 .*$} $body {.nodeset v(vout)=1.2} body
    regsub -all -line {^\+ v\(x1\..*$\n} $body {} body
    return "* dc bench on the $name stand-in\n.include cells.spice\n.param vdd=1.4\n$body\n.end\n"
}

# Run a deck in its own folder beside its cells and return ngspice's output
proc dc_run {name deck cells} {
    set run [file join $::dc_scratch $name]
    file mkdir $run
    set channel [open [file join $run deck.spice] w]
    puts -nonewline $channel $deck
    close $channel
    file copy -force [file join $::dc_cases $cells.cells.spice] [file join $run cells.spice]
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    puts "  running the dc bench on $name"
    set here [pwd]
    cd $run
    # Keep stderr apart, because ngspice buffers stdout and a merged note can split a figure line
    set status [catch {exec ngspice -b deck.spice 2> ngspice.err} output]
    set channel [open ngspice.err r]
    append output \n [read $channel]
    close $channel
    cd $here
    set channel [open [file join $run output.txt] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "ngspice stopped on $name: [string range $output end-600 end]"
    }
    return $output
}

# Read the figures a run printed
proc dc_figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# Read VOUT at each confirmed point: {VIN load_ma} to volts
proc dc_points {output} {
    set points [dict create]
    foreach line [split $output \n] {
        if {[regexp {^VOUT at VIN = (\S+) V and (\S+) mA is (\S+) V:} $line -> vin load vout]} {
            dict set points [list $vin $load] $vout
        }
    }
    return $points
}

# Sample 48170054 at ss_cold

test dcbench-sample-chained {the sample's deck as signoff ran it still reads the false point of 1.131 V at 1.8 V and 10 mA} -body {
    set text [string map [list @PDK_ROOT@ $::env(PDK_ROOT)] [dc_read [file join $dc_cases ss_cold_sample_48170054.spice]]]
    set output [dc_run sample_chained $text ss_cold_sample_48170054]
    if {![regexp {at 1\.8 V: (\S+) V and (\S+) V} $output -> light heavy]} {
        error "the chained deck printed no VOUT at 1.8 V"
    }
    puts "  chained ops read VOUT = $heavy V at 1.8 V and 10 mA"
    expr {abs($heavy - 1.131) < 0.002}
} -result 1

test dcbench-sample-true {the bench reads the true 1.1868 V at 1.8 V and 10 mA on the sample, and every figure} -body {
    set output [dc_run sample [dc_sample_deck ss_cold_sample_48170054] ss_cold_sample_48170054]
    set points [dc_points $output]
    set figures [dc_figures $output]
    dict for {point vout} $points {
        puts "  VOUT = $vout V at VIN = [lindex $point 0] V and [lindex $point 1] mA"
    }
    puts "  figures: $figures"
    if {![dict exists $points {1.8 10}]} {
        error "the bench confirmed no point at 1.8 V and 10 mA: [string range $output end-600 end]"
    }
    list [expr {abs([dict get $points {1.8 10}] - 1.1868) < 0.0003}] [lsort [dict keys $figures]] \
        [expr {[dict get $figures line_reg_mv_v] < 5}]
} -result {1 {line_reg_mv_v load_reg_uv_ma vout_error_pct} 1}

# Points that cannot be confirmed

test dcbench-unstable {an unstable operating point fails the run with a sentence and no figure} -body {
    set output [dc_run bistable [dc_stand_in_deck bistable] bistable]
    set held [regexp -line {^VOUT did not hold its operating point .*$} $output sentence]
    if {$held} {
        puts "  $sentence"
    }
    list $held [regexp -line {^The dc bench prints no figure} $output] [dict size [dc_figures $output]]
} -result {1 1 0}

test dcbench-no-point {a point with no operating point fails the run with a sentence and no figure} -body {
    set output [dc_run floating [dc_stand_in_deck floating] floating]
    set missing [regexp -line {^No operating point was found .*$} $output sentence]
    if {$missing} {
        puts "  $sentence"
    }
    list $missing [regexp -line {^The dc bench prints no figure} $output] [dict size [dc_figures $output]]
} -result {1 1 0}
