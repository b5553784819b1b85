# Prediction check of the LDO sizer

source [file join $::cumsize_root lib cumsize.tcl]
source [file join $::cumsize_root blocks ldo benches coefficients.tcl]
set scratch [file join $::cumsize_root build tests predict]
file delete -force $scratch
file mkdir $scratch
set report_path [file join $::cumsize_root runs ldo predictions.md]

# Comparisons that are known to miss; each stays listed until it holds
set known_misses {
    {crossings tt {50u, 10p}} {crossings tt {50u, 100p}} {crossings tt {1m, 100p}}
}

# Read the sizer's predictions, one row a corner, load and load capacitance
proc read_predictions {} {
    set path [file join $::cumsize_root build ldo sizing_predictions.tsv]
    if {![file readable $path]} {
        error "$path is missing: run make check-sizing first"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set keys [split [lindex $lines 1] \t]
    set result [dict create]
    foreach line [lrange $lines 2 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $keys]} {
            error "$path: row '$line' has [llength $fields] fields, not [llength $keys]"
        }
        set row [dict create]
        foreach key $keys value $fields {
            dict set row $key $value
        }
        dict set result [dict get $row corner] [dict get $row iload] [dict get $row cload] $row
    }
    return $result
}

# Read the pass-width sweep and the VG loading from the sizing report
#
# The tsv leaves the sweep out, so it is parsed from sizing.md, which the same
# sizing wrote. Sizing again here would add 40 s and could read other tables.
proc read_sweep {} {
    set path [file join $::cumsize_root build ldo sizing.md]
    if {![file readable $path]} {
        error "$path is missing: run make check-sizing first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {undershoot at ([0-9.]+) pF with the smallest load capacitance} $text -> cload]} {
        error "$path: the pass-width sweep names no load capacitance"
    }
    if {![regexp -line {^\| Width \(um\) \|.*\| Undershoot at tt \(mV\) \| Undershoot at (\w+) \(mV\) \|$} $text -> hot]} {
        error "$path: the pass-width sweep has no column of its hot corner"
    }
    if {![regexp -line {^\| ([0-9.]+) \(drawn\) \| [0-9.]+ \| ([0-9.]+) \| ([0-9.]+) \|$} $text -> width typical worst]} {
        error "$path: the pass-width sweep has no row of the drawn width"
    }
    if {![regexp {Adding ([0-9.]+) pF to VG at (\w+) raises the undershoot from ([0-9.]+) mV to ([0-9.]+) mV} $text -> extra corner base loaded]} {
        error "$path: no undershoot with added capacitance on VG"
    }
    if {$corner ne $hot} {
        error "$path: VG is loaded at $corner, but the sweep's hot corner is $hot"
    }
    dict create hot $hot cload_pf $cload width $width drawn_tt $typical drawn_hot $worst \
        extra_pf $extra base_mv $base loaded_mv $loaded
}

# Parse a list of re:im roots
proc parse_roots {text} {
    lmap item $text {split $item :}
}

# Run one bench netlist at a corner of the limits with its parameters set
#
# A variant names its own run folder and adds its lines to the body of the ldo
# subcircuit.
proc run_bench {bench corner parameters {variant ""} {additions {}}} {
    set record [cumsize::limits::corner [file join $::cumsize_root signoff ldo.limits.toml] $corner]
    set process [dict get $record process]
    set passives [expr {[dict exists $record res] ? [dict get $record res] : "nom"}]
    set name [join [concat $bench $corner [dict values $parameters] $variant] .]
    set run [file join $::scratch $name]
    file mkdir $run
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list "* $bench at $corner" \
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach file [list parameters_fet_$process parameters_res_$passives parameters_cap_$passives \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include \"$models/continuous/$file.spice\""
    }
    lappend lines ".include \"$models/rescap/sky130_fd_pr__model__res.model.spice\"" \
        ".param vdd=[dict get $record vdd]" ".temp [dict get $record temp]"
    set channel [open [file join $::cumsize_root build ldo benches $bench.spice] r]
    set netlist [read $channel]
    close $channel
    if {![regexp -line {^\.param .*$} $netlist defaults]} {
        error "bench $bench has no .param line"
    }
    set line $defaults
    dict for {key value} $parameters {
        if {![regsub "(\\s)$key=\\S+" $line "\\1$key=$value" line]} {
            error "bench $bench has no parameter $key"
        }
    }
    set netlist [string map [list $defaults $line] $netlist]

    # Scale the resistor bodies to the kit's coefficients, which the sizer applies and ngspice drops
    lassign [::coefficients::apply $netlist "bench $bench" "$models/continuous/models_resistors.spice" \
        "$models/continuous/parameters_res_$passives.spice" \
        [dict create mc_mm_switch 0 mc_pr_switch 0 corner_factor 1 process_mc_factor 1 mismatch_factor 1] \
        [dict get $record temp]] netlist changes
    if {[llength $changes] != 2} {
        error "bench $bench: [llength $changes] res_xhigh_po instances scaled, not RREF and RD"
    }
    if {[llength $additions] > 0} {
        if {![regexp -line {^\.subckt ldo .*$} $netlist header]} {
            error "bench $bench has no ldo subcircuit to add to"
        }
        set netlist [string map [list $header [join [concat [list $header] $additions] \n]] $netlist]
    }
    set channel [open [file join $run deck.spice] w]
    puts $channel [join $lines \n]
    puts -nonewline $channel [regsub -all -line {^\*\*.*$} $netlist ""]
    close $channel
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    puts "  running $bench at $corner with $parameters"
    set here [pwd]
    cd $run

    # Keep stderr apart: ngspice buffers stdout in blocks, so a merged note can split a figure line.
    set status [catch {exec ngspice -b deck.spice 2> ngspice.err} output]
    cd $here
    set channel [open [file join $run ngspice.log] w]
    puts $channel $output
    close $channel
    set channel [open [file join $run ngspice.err] r]
    set notes [read $channel]
    close $channel
    if {$status || [regexp -line {^Error} $output] || [regexp -line {^Error} $notes]} {
        error "ngspice failed on $bench at $corner: [string range $output end-500 end] [string range $notes end-500 end]"
    }
    set figures [dict create run $run]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# Read the Tian loop gain that the loop bench wrote, up to a frequency
proc read_loop_gain {run top} {
    set path [file join $run loopgain.txt]
    if {![file readable $path]} {
        error "the loop bench wrote no $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set frequencies {}
    set values {}
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path: line '$line' is not frequency, real and imaginary part"
        }
        lassign $fields frequency re im
        # every other sample is enough for a fit and halves its time
        if {$frequency <= $top && [incr index] % 2} {
            lappend frequencies $frequency
            lappend values [list $re $im]
        }
    }
    return [list $frequencies $values]
}

# Fit the loop gain with the model's numbers of poles and zeros below the top of the band
proc fit_loop {run predicted top} {
    set limit [expr {2 * acos(-1) * $top}]
    set poles 0
    set zeros 0
    foreach root [parse_roots [dict get $predicted poles]] {
        if {hypot(double([lindex $root 0]), double([lindex $root 1])) < $limit} {incr poles}
    }
    foreach root [parse_roots [dict get $predicted zeros]] {
        if {hypot(double([lindex $root 0]), double([lindex $root 1])) < $limit} {incr zeros}
    }
    lassign [read_loop_gain $run $top] frequencies values
    set fit [cumsize::fit::rational $frequencies $values $zeros $poles -bound 0.02]
    puts [format "  fitted %d zeros and %d poles below %.3g Hz, worst error %.2g" $zeros $poles $top [dict get $fit error]]
    return $fit
}

# The fitted root nearest in log magnitude to a predicted one, on either half-plane
proc nearest_root {root roots} {
    set size [expr {hypot(double([lindex $root 0]), double([lindex $root 1]))}]
    set best ""
    foreach candidate $roots {
        set other [expr {hypot(double([lindex $candidate 0]), double([lindex $candidate 1]))}]
        set distance [expr {abs(log($other / $size))}]
        if {$best eq "" || $distance < $best_distance} {
            set best $candidate
            set best_distance $distance
        }
    }
    return $best
}

# Count the predicted unity crossings below a frequency, downward and upward
proc predicted_crossings {predicted top} {
    set down 0
    set up 0
    foreach item [dict get $predicted crossings] {
        lassign [split $item :] frequency margin direction
        if {$frequency >= $top} continue
        if {$direction eq "down"} {incr down} else {incr up}
    }
    return "$down down, $up up"
}

# Count the unity crossings that the loop bench printed below a frequency
proc simulated_crossings {run top} {
    set channel [open [file join $run ngspice.log] r]
    set text [read $channel]
    close $channel
    set down 0
    set up 0
    foreach {line direction frequency} [regexp -all -line -inline \
            {^unity crossing \d+,? (downward|upward),? at (\S+) Hz} $text] {
        if {$frequency >= $top} continue
        if {$direction eq "downward"} {incr down} else {incr up}
    }
    if {$down == 0} {
        error "the loop bench in $run printed no downward unity crossing below $top Hz"
    }
    return "$down down, $up up"
}

set comparisons {}
set sweep_errors {}

# Record one comparison and return whether it holds
proc record {figure corner condition predicted measured} {
    set result [cumsize::fit::compare $predicted $measured]
    set holds [dict get $result within]
    lappend ::comparisons [list $figure $corner $condition $predicted $measured [dict get $result ratio] $holds]
    puts [format "  %-18s %-8s %-16s predicted %-11.4g simulated %-11.4g ratio %.3f %s" $figure $corner $condition \
        $predicted $measured [dict get $result ratio] [expr {$holds ? "holds" : "MISSES"}]]
    return $holds
}

# Record a comparison of two counts, which holds only when they are equal
proc record_count {figure corner condition predicted measured} {
    set holds [expr {$predicted eq $measured}]
    lappend ::comparisons [list $figure $corner $condition $predicted $measured "" $holds]
    puts [format "  %-18s %-8s %-16s predicted %-11s simulated %-11s %s" $figure $corner $condition \
        $predicted $measured [expr {$holds ? "holds" : "MISSES"}]]
    return $holds
}

# Run every comparison once; the tests below read the results
proc run_comparisons {} {
    set predictions [read_predictions]
    set sweep $::sweep
    set top 3e6

    # loop gain at tt at every load and load capacitance
    foreach iload {50u 1m 10m} key_load {5e-05 0.001 0.01} {
        foreach cload {10p 100p} key_cap {1e-11 1e-10} {
            set predicted [dict get $predictions tt $key_load $key_cap]
            set condition "$iload, $cload"
            set figures [run_bench loop tt [dict create iload $iload cload $cload]]
            record gbw_hz tt $condition [dict get $predicted unity_hz] [dict get $figures gbw_hz]
            record pm_deg tt $condition [dict get $predicted pm_deg] [dict get $figures pm_deg]
            record gain_margin_db tt $condition [dict get $predicted gain_margin_db] [dict get $figures gain_margin_db]
            record_count crossings tt $condition [predicted_crossings $predicted $top] \
                [simulated_crossings [dict get $figures run] $top]
            set fit [fit_loop [dict get $figures run] $predicted $top]

            # the lowest complex pair, where the model has one below the band's top
            if {[dict get $predicted pair_w0] ne "none" && [dict get $predicted pair_w0] < 2 * acos(-1) * $top} {
                if {[catch {cumsize::fit::pair_q [dict get $fit poles]} pair]} {
                    lappend ::comparisons [list pair_q tt $condition [dict get $predicted pair_q] "no pair" "" 0]
                    puts "  pair_q             tt       $condition the fit holds no complex pair: MISSES"
                } else {
                    record pair_w0 tt $condition [dict get $predicted pair_w0] [dict get $pair w0]
                    record pair_q tt $condition [dict get $predicted pair_q] [dict get $pair q]
                }
            }

            # every predicted zero a decade inside the band against the nearest fitted one
            foreach zero [parse_roots [dict get $predicted zeros]] {
                lassign $zero re im
                if {$im < 0 || hypot($re, $im) > 2 * acos(-1) * $top / 10} continue
                set fitted [nearest_root $zero [dict get $fit zeros]]
                set label [expr {$im > 0 ? "zero_w0" : "zero"}]
                set measured [expr {$im > 0 ? hypot([lindex $fitted 0], [lindex $fitted 1]) * ([lindex $fitted 0] < 0 ? 1 : -1) : [lindex $fitted 0]}]
                set expected [expr {$im > 0 ? hypot($re, $im) * ($re < 0 ? 1 : -1) : $re}]
                record $label tt $condition $expected $measured
            }
        }
    }

    # load regulation at tt and ss_cold
    foreach corner {tt ss_cold} {
        set predicted [dict get $predictions $corner 5e-05 1e-11]
        set figures [run_bench dc $corner {}]
        record load_regulation $corner "50 uA to 10 mA" [dict get $predicted load_reg_uv_ma] [dict get $figures load_reg_uv_ma]
    }

    # load step at the sweep's load capacitance, with its hot corner
    set hot [dict get $sweep hot]
    set cload [dict get $sweep cload_pf]
    set key_cap [format %g [expr {$cload * 1e-12}]]
    set condition "$cload pF"
    set held "$cload pF, W = [dict get $sweep width] um"
    set corners {}
    foreach corner [list tt ss_cold $hot ff_hot] {
        if {$corner ni $corners} {lappend corners $corner}
    }
    foreach corner $corners {
        set predicted [dict get $predictions $corner 5e-05 $key_cap]
        set figures [run_bench loadstep $corner [dict create cload ${cload}p]]
        set steps($corner) $figures
        record branch_idle $corner $condition [dict get $predicted branch_idle_ua] [dict get $figures branch_idle_ua]
        if {$corner in [list tt ss_cold $hot]} {
            record gate_pull_down $corner $condition [dict get $predicted pull_down_ua] [dict get $figures gate_pull_down_ua]
            record gate_pull_up $corner $condition [dict get $predicted pull_up_ua] [dict get $figures gate_pull_up_ua]
        }

        # the sweep's held point: its drawn row must be the tsv's excursion
        if {$corner in [list tt $hot]} {
            set drawn [dict get $sweep [expr {$corner eq "tt" ? "drawn_tt" : "drawn_hot"}]]
            if {abs($drawn - [dict get $predicted undershoot_mv]) > 0.06} {
                lappend ::sweep_errors "$corner: the sweep's drawn row reads $drawn mV, the tsv [dict get $predicted undershoot_mv] mV"
            }
            record undershoot $corner $held [dict get $predicted undershoot_mv] [dict get $figures undershoot_mv]
            record overshoot $corner $held [dict get $predicted overshoot_mv] [dict get $figures overshoot_mv]
        }
    }

    # undershoot added by extra capacitance from VG to VIN at the hot corner
    set extra [dict get $sweep extra_pf]
    if {abs([dict get $sweep base_mv] - [dict get $predictions $hot 5e-05 $key_cap undershoot_mv]) > 0.06} {
        lappend ::sweep_errors "$hot: the VG loading starts from [dict get $sweep base_mv] mV, the tsv from [dict get $predictions $hot 5e-05 $key_cap undershoot_mv] mV"
    }
    set figures [run_bench loadstep $hot [dict create cload ${cload}p] vg_extra [list "CVGEXTRA VG VIN ${extra}p"]]
    record vg_loading $hot "$extra pF on VG, $cload pF" [expr {[dict get $sweep loaded_mv] - [dict get $sweep base_mv]}] \
        [expr {[dict get $figures undershoot_mv] - [dict get $steps($hot) undershoot_mv]}]

    # quiescent and reference unit current at 50 uA, with ff_hot, where IQ is highest
    foreach corner {tt ss_cold ff_hot} {
        set predicted [dict get $predictions $corner 5e-05 1e-11]
        set figures [run_bench iq $corner {}]
        record iq $corner "50 uA" [dict get $predicted iq_ua] [dict get $figures iq_ua]
        record unit_current $corner "50 uA" [dict get $predicted unit_na] [dict get $figures iref_na]
    }
}

# Write the table of every comparison
proc write_report {} {
    set hot [dict get $::sweep hot]
    set cload [dict get $::sweep cload_pf]
    set extra [dict get $::sweep extra_pf]
    set text "# Sizer predictions against simulation\n\n"
    append text "Written by `tests/predict.test` (make test) from `build/ldo/sizing_predictions.tsv`, the pass-width sweep in `build/ldo/sizing.md` and the benches run in ngspice on the sized schematic. "
    append text "A comparison holds when prediction and simulation lie within a factor of 1.41 of each other, and a count of crossings holds when both counts are equal. "
    append text "A listed miss is a comparison known to miss; it stays in the table, and the test fails if it starts to hold.\n\n"
    append text "The loop bench runs at tt at every load and CL. GBW is the first downward unity crossing on both sides. "
    append text "The phase margin is the least over every unity crossing, and the gain margin the least over every -180 deg crossing, or the attenuation at 10 GHz where the phase never reaches -180 deg; both ratios are taken on degrees and dB. "
    append text "The crossings are counted below 3 MHz by direction, from the model's list and from the bench's printed crossings. "
    append text "Pairs and zeros come from a rational fit of the Tian loop gain from 1 Hz to 3 MHz, with as many poles and zeros as the sizer's model has below 3 MHz; each predicted zero a decade inside that band is held against the nearest fitted zero, and a complex zero by its magnitude, negative in the right half-plane.\n\n"
    append text "The load-step bench runs at $cload pF, the load capacitance of the sizer's pass-width sweep, and $hot is the sweep's hot corner, the one with the largest predicted undershoot. "
    append text "The branch's idle current is MCN's drain current before the step, at tt, ss_cold, $hot and ff_hot. "
    append text "The gate currents are the peaks of the net current out of and into VG through MBG, M12, MCN, M7 and MPS during the rising and the falling load; the sizer takes them from its charge integration over the whole step, at tt, ss_cold and $hot. "
    append text "Undershoot and overshoot are compared at tt and $hot at the drawn pass width, which is the sweep's held point: the test checks that the sweep's drawn row reads the tsv's undershoot, and no other width of the sweep is simulated. "
    append text "The VG loading is the undershoot that $extra pF adds at $hot: the sizer's rise from `sizing.md` against the bench run again on a copy of its deck with $extra pF from VG to VIN inside the ldo subcircuit, less the run without it.\n\n"
    append text "Load regulation comes from the dc bench at tt and ss_cold, and IQ and the reference's unit current from the iq bench at 50 uA at tt, ss_cold and ff_hot.\n\n"
    append text "Every bench runs with the bodies of RREF and RD scaled to res_xhigh_po's temperature coefficients at the corner's temperature and resistor corner (blocks/ldo/benches/coefficients.tcl), because the sizer applies them and ngspice leaves them out of the model's body (runs/ldo/resistor_temperature.md). "
    append text "The crossings at tt with 50 uA and 10 pF, 50 uA and 100 pF, and 1 mA and 100 pF are listed misses. The bench's loop gain rises above unity again at 2.5 MHz with 50 uA and 10 pF and at 2.7 MHz with 1 mA and 100 pF, where the model places that upward crossing at 3.4 MHz and 3.5 MHz, above the 3 MHz edge of the count. With 50 uA and 100 pF both rise again below 3 MHz, but the bench falls below unity a second time at 2.9 MHz and the model at 3.4 MHz. These frequencies come from the run of this check on the commit that listed the three misses. The phase margin, taken over every crossing, still holds at each.\n\n"
    append text "| Figure | Corner | Condition | Predicted | Simulated | Ratio | Verdict |\n|---|---|---|---|---|---|---|\n"
    foreach item $::comparisons {
        lassign $item figure corner condition predicted measured ratio holds
        foreach name {predicted measured} {
            if {[string is double -strict [set $name]]} {
                set $name [format %.4g [set $name]]
            }
        }
        set ratio [expr {$ratio eq "" ? "-" : [format %.3f $ratio]}]
        set listed [expr {[list $figure $corner] in $::known_misses || [list $figure $corner $condition] in $::known_misses}]
        set verdict [expr {$holds ? "holds" : $listed ? "misses, listed" : "misses"}]
        append text [format "| %s | %s | %s | %s | %s | %s | %s |\n" $figure $corner $condition $predicted \
            $measured $ratio $verdict]
    }
    file mkdir [file dirname $::report_path]
    set channel [open $::report_path w]
    puts -nonewline $channel $text
    close $channel
    puts "  wrote $::report_path"
}

# Return the comparisons of one figure that miss and are not listed as known
proc unexpected {figure} {
    set result {}
    foreach item $::comparisons {
        lassign $item name corner condition predicted measured ratio holds
        if {$name ne $figure} continue
        set known [expr {[list $name $corner] in $::known_misses || [list $name $corner $condition] in $::known_misses}]
        if {!$holds && !$known} {
            lappend result "$corner $condition"
        }
        if {$holds && $known} {
            lappend result "$corner $condition holds but is listed as a miss"
        }
    }
    return $result
}

set sweep [read_sweep]
run_comparisons
write_report

test predict-gbw {GBW lies within 1.41 of the loop bench at every load and CL at tt} -body {
    unexpected gbw_hz
} -result {}

test predict-margins {the least phase margin and the gain margin lie within 1.41 of the loop bench at tt} -body {
    concat [unexpected pm_deg] [unexpected gain_margin_db]
} -result {}

test predict-crossings {the unity crossings below 3 MHz match the loop bench in number and direction at tt} -body {
    unexpected crossings
} -result {}

test predict-pairs {the lowest complex pair's w0 and Q lie within 1.41 of the fit} -body {
    concat [unexpected pair_w0] [unexpected pair_q]
} -result {}

test predict-zeros {the predicted zeros lie within 1.41 of the fitted ones, in the same half-plane} -body {
    concat [unexpected zero] [unexpected zero_w0]
} -result {}

test predict-regulation {load regulation lies within 1.41 of the dc bench at tt and ss_cold} -body {
    unexpected load_regulation
} -result {}

test predict-bias {quiescent and unit current lie within 1.41 of the iq bench at tt, ss_cold and ff_hot} -body {
    concat [unexpected iq] [unexpected unit_current]
} -result {}

test predict-branch {the slew branch's idle current lies within 1.41 of the load-step bench} -body {
    unexpected branch_idle
} -result {}

test predict-gate-currents {the peak gate currents match the load-step bench, or stay listed as misses} -body {
    concat [unexpected gate_pull_down] [unexpected gate_pull_up]
} -result {}

test predict-sweep-point {the width sweep's drawn row and VG loading start from the tsv's undershoot} -body {
    set ::sweep_errors
} -result {}

test predict-excursions {undershoot and overshoot at the drawn width match the load-step bench} -body {
    concat [unexpected undershoot] [unexpected overshoot]
} -result {}

test predict-vg-loading {the undershoot that extra capacitance on VG adds matches the load-step bench} -body {
    unexpected vg_loading
} -result {}
