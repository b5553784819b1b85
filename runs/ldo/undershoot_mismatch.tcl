#!/usr/bin/env tclsh
# Undershoot against threshold mismatch

namespace eval ::undershoot_mismatch {}

# Print a line at once
proc ::undershoot_mismatch::say {text} {
    puts $text
    flush stdout
}

# Read a whole file
proc ::undershoot_mismatch::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc ::undershoot_mismatch::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Threshold sigma of one device as the kit draws it
#   nfet_01v8 carries its mismatch inside swx_vth, which delvto scales by a
#   geometry factor; pfet_01v8 adds it to delvto unscaled
proc ::undershoot_mismatch::kit_sigma {model l w} {
    if {![info exists ::kit_text($::kit)]} {
        set ::kit_text($::kit) [list [read_text [file join $::kit models_global.spice]] [read_text [file join $::kit models_fet.spice]]]
    }
    lassign $::kit_text($::kit) global models
    if {![regexp "sw_mm_vth0_${model}\\s*=\\s*(\\S+)" $global -> coefficient]} {
        error "models_global.spice: no sw_mm_vth0_$model"
    }
    set pelgrom [expr {$coefficient * $::mismatch_factor / sqrt($l * $w)}]

    set start [string first ".subckt  $model " $models]
    set stop [string first ".ends $model" $models $start]
    if {$start < 0 || $stop < 0} {
        error "models_fet.spice: no subcircuit $model"
    }
    set body [string range $models $start $stop]
    if {![regexp -line {^\+\s*delvto\s*=\s*\{(.*)\}\s*$} $body -> delvto]} {
        error "models_fet.spice: no delvto in $model"
    }
    set term "sw_mm_vth0_${model}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if {[string first $term $delvto] >= 0} {
        set factor 1.0
    } elseif {[regexp {^swx_vth\*(.*)$} $delvto -> scaling] && [string first $term $body] >= 0} {
        regsub -all {\mw\M} $scaling $w scaling
        regsub -all {\ml\M} $scaling $l scaling
        set factor [expr $scaling]
    } else {
        error "models_fet.spice: the mismatch of $model is not in a form this script reads"
    }
    return [list $coefficient $pelgrom [expr {$pelgrom * $factor}] $factor]
}

# Read the transistors of ldo from a cells netlist
proc ::undershoot_mismatch::read_devices {text} {
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+ldo\s} $line]} {set inside 1; continue}
        if {[regexp {^\.ends} $line]} {set inside 0; continue}
        if {!$inside} continue
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$} $line -> name drain gate source bulk model rest]} continue
        set size [dict create m 1]
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
            dict set size [string tolower $key] $value
        }
        if {[dict get $size m] != 1} {
            error "cells netlist: X$name has m=[dict get $size m], which this script does not handle"
        }
        lappend devices $name [dict create gate $gate model $model l [dict get $size l] w [dict get $size w] nf [dict get $size nf]]
    }
    if {[llength $devices] == 0} {
        error "cells netlist: no transistor of ldo found"
    }
    return $devices
}

# Scale W and L of each named device by the same factor, which keeps W/L and
# every mirror ratio among them
proc ::undershoot_mismatch::enlarge {cells names factor} {
    set text $cells
    foreach name $names {
        if {![regexp -line "^X$name\\s.*\\sl=(\\S+)\\s+w=(\\S+)\\s.*$" $text line l w]} {
            error "X$name has no l= and w= in the cells netlist"
        }
        regsub {\sl=\S+\s+w=\S+\s} $line " l=[format %.6g [expr {$l * $factor}]] w=[format %.6g [expr {$w * $factor}]] " scaled
        set text [string map [list $line $scaled] $text]
    }
    return $text
}

# Put a DC source in series with the gate of each named device
#   shifts is a dict of device to volts of threshold rise; an nfet's gate then
#   sits that far below its net and a pfet's that far above it
proc ::undershoot_mismatch::shift_gates {cells shifts} {
    set text $cells
    dict for {name volts} $shifts {
        set gate [dict get $::devices $name gate]
        set inner ${gate}_SHIFT_$name
        set pattern "^(X$name\\s+\\S+\\s+)${gate}(\\s)"
        if {[regsub -line -- $pattern $text "\\1$inner\\2" text] != 1} {
            error "X$name is not in the cells netlist once"
        }
        if {[string match *nfet* [dict get $::devices $name model]]} {
            set source "VSHIFT_$name $gate $inner $volts"
        } else {
            set source "VSHIFT_$name $inner $gate $volts"
        }
        regsub -line -- {^(\.ends ldo.*)$} $text "$source\n\\1" text
    }
    return $text
}

# Write one run's folder
proc ::undershoot_mismatch::prepare {name deck cells} {
    set path [file join $::folder runs $name]
    file mkdir $path
    write_text [file join $path run.sp] $deck
    write_text [file join $path cells.spice] $cells
    write_text [file join $path .spiceinit] $::spiceinit
    return $path
}

# Run folders with at most the allowed number of ngspice processes at once
proc ::undershoot_mismatch::run_all {paths} {
    set ::queue $paths
    set ::running 0
    set ::finished 0
    set ::total [llength $paths]
    array unset ::output
    array unset ::began
    while {[llength $::queue] > 0 || $::running > 0} {
        while {$::running < $::jobs && [llength $::queue] > 0} {
            set path [lindex $::queue 0]
            set ::queue [lrange $::queue 1 end]
            cd $path
            set channel [open "|ngspice -b run.sp 2>@1" r]
            cd $::root
            fconfigure $channel -blocking 0
            set ::output($channel) ""
            set ::began($channel) [clock milliseconds]
            fileevent $channel readable [list ::undershoot_mismatch::collect $channel $path]
            incr ::running
        }
        vwait ::running
    }
}

# Collect a finished run's output and report its undershoot
proc ::undershoot_mismatch::collect {channel path} {
    append ::output($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set seconds [expr {([clock milliseconds] - $::began($channel)) / 1000.0}]
    set ::seconds($path) $seconds
    write_text [file join $path run.log] $::output($channel)
    unset ::output($channel) ::began($channel)
    incr ::finished
    set result [undershoot $path]
    if {$result eq ""} {
        set result "no undershoot"
    } else {
        set result [format "%.4f mV" $result]
    }
    if {$failed} {append result ", ngspice exited non-zero"}
    say [format "  %3d/%d %-24s %s (%.1f s)" $::finished $::total [file tail $path] $result $seconds]
    incr ::running -1
}

# Read the undershoot of a finished run in mV, at the precision of print
proc ::undershoot_mismatch::undershoot {path} {
    set log [file join $path run.log]
    if {![file exists $log]} {return ""}
    set text [read_text $log]
    if {[string first "Compatibility modes selected: hs a" $text] < 0} {
        error "$log: ngspice did not run in the kit's compatibility mode"
    }
    if {[regexp -line {^undershoot\s*=\s*(\S+)} $text -> volts]} {
        return [expr {$volts}]
    }
    return ""
}

# Return a run's undershoot, failing when it printed none
proc ::undershoot_mismatch::require {path} {
    set value [undershoot $path]
    if {$value eq ""} {
        error "[file join $path run.log]: the run printed no undershoot"
    }
    return $value
}

# Return the mean and sample sigma of a list
proc ::undershoot_mismatch::sigma_of {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Rank rows by the size of their change at +1 sigma, largest first
proc ::undershoot_mismatch::rank {rows} {
    lsort -decreasing -command {apply {{a b} {
        expr {abs([lindex $a 7]) < abs([lindex $b 7]) ? -1 : abs([lindex $a 7]) > abs([lindex $b 7])}
    }}} $rows
}

# Stop here when a test sources the procedures
if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} return
namespace path ::undershoot_mismatch

set usage "usage: undershoot_mismatch.tcl ?-corner CORNER? ?-devices {NAME ...}? ?-top N -from CORNER? ?-samples N? ?-enlarge {NAME ...} -by K? ?-jobs N? ?-out DIR?"
set settings [dict create -corner ss_hot -devices {} -top 0 -from {} -samples 0 -enlarge {} -by 1 -jobs 3 -out build/undershoot_mismatch]
if {[llength $argv] % 2 != 0} {
    puts stderr $usage
    exit 2
}
foreach {key value} $argv {
    if {![dict exists $settings $key]} {
        puts stderr "undershoot_mismatch: unknown option $key\n$usage"
        exit 2
    }
    dict set settings $key $value
}
dict with settings {}
set corner ${-corner}
set jobs ${-jobs}
set folder [file normalize [file join ${-out} $corner]]
set root [pwd]

if {![info exists env(PDK_ROOT)]} {
    puts stderr "undershoot_mismatch: set PDK_ROOT (and PDK=sky130A) first"
    exit 2
}
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]

set started [clock milliseconds]
file mkdir $folder

# Let sign-off write the bench deck for the 10 pF step alone
say "undershoot_mismatch: signoff sim loadstep at $corner, 10 pF, schematic"
set simulated [file join $folder signoff]
if {[catch {exec signoff sim signoff/ldo.toml loadstep --corner $corner --schematic -j 1 --at cload=10p --out $simulated 2>@1} printed]} {
    puts stderr "undershoot_mismatch: signoff sim failed\n$printed"
    exit 1
}
write_text [file join $folder signoff.log] $printed
if {![regexp -line {^row undershoot, [^:]*: (\S+) mV} $printed -> signed]} {
    puts stderr "undershoot_mismatch: signoff sim printed no undershoot row\n$printed"
    exit 1
}
set source [file join $simulated spec loadstep ${corner}_cload_10p]
set deck [read_text [file join $source run.sp]]
set cells [read_text [file join $source cells.spice]]
set spiceinit [read_text [file join $simulated spice .spiceinit]]
say "  signoff sim: undershoot $signed mV"

# Check that the deck holds one transient at 10 pF
if {[regexp -all -line {^\s*tran\s} $deck] != 1 || ![regexp -line {^\.param cload=10p\s*$} $deck]} {
    puts stderr "undershoot_mismatch: $source/run.sp is not one transient at 10 pF"
    exit 1
}
if {![regexp -line {^\.param mismatch_factor=(\S+)} $deck -> mismatch_factor]} {
    puts stderr "undershoot_mismatch: $source/run.sp sets no mismatch_factor"
    exit 1
}

# Print the undershoot to ten digits beside the bench's own line
if {[regsub -line {^(echo undershoot_mv = .*)$} $deck "\\1\nprint undershoot" deck] != 1} {
    puts stderr "undershoot_mismatch: the deck's undershoot line was not found"
    exit 1
}

# Enlarge the named devices, for a variant of the schematic
set original $cells
foreach name ${-enlarge} {
    if {![regexp -line "^X$name\\s" $cells]} {
        puts stderr "undershoot_mismatch: ldo has no device $name to enlarge"
        exit 1
    }
}
if {[llength ${-enlarge}] > 0} {
    set cells [enlarge $cells ${-enlarge} ${-by}]
    say "  enlarged ${-by} times in W and L: ${-enlarge}"
}

# Size each device's threshold sigma
set devices [read_devices $cells]
set sigmas [dict create]
foreach {name device} $devices {
    dict set sigmas $name [kit_sigma [dict get $device model] [dict get $device l] [dict get $device w]]
}

# Choose the devices to shift
if {${-top} > 0} {
    set ranked [file join [file dirname $folder] ${-from} sensitivity.tsv]
    if {![file exists $ranked]} {
        puts stderr "undershoot_mismatch: $ranked not found; run at ${-from} first"
        exit 1
    }
    set chosen {}
    foreach line [lrange [split [string trim [read_text $ranked]] \n] 1 ${-top}] {
        lappend chosen [lindex [split $line \t] 0]
    }
} elseif {[llength ${-devices}] > 0} {
    set chosen ${-devices}
} else {
    set chosen [dict keys $devices]
}
foreach name $chosen {
    if {![dict exists $devices $name]} {
        puts stderr "undershoot_mismatch: ldo has no transistor $name"
        exit 1
    }
}

# Write the nominal run, the zero-volt check and both shifts of every device
set paths {}
lappend paths [prepare nominal $deck $cells]
if {$cells ne $original} {
    lappend paths [prepare as_drawn $deck $original]
}
set zeros [dict create]
foreach name $chosen {dict set zeros $name 0}
lappend paths [prepare zero $deck [shift_gates $cells $zeros]]
foreach name $chosen {
    set volts [lindex [dict get $sigmas $name] 2]
    lappend paths [prepare ${name}_up $deck [shift_gates $cells [dict create $name $volts]]]
    lappend paths [prepare ${name}_down $deck [shift_gates $cells [dict create $name [expr {-$volts}]]]]
}
say "undershoot_mismatch: [llength $paths] runs at $corner on $jobs cores"
run_all $paths

# Hold the copy to sign-off's figure
set nominal [require [file join $folder runs nominal]]
set zero [require [file join $folder runs zero]]
set drawn $nominal
if {$cells ne $original} {
    set drawn [require [file join $folder runs as_drawn]]
}
say [format "undershoot_mismatch: as drawn %.4f mV, sign-off %s mV, nominal %.4f mV, every gate source at 0 V %.4f mV" $drawn $signed $nominal $zero]
if {abs($drawn - $signed) > 0.0005 || abs($zero - $nominal) > 0.0005} {
    puts stderr "undershoot_mismatch: the copied deck does not reproduce sign-off's undershoot"
    exit 1
}

# Rank the devices by their share of the spread
set rows {}
foreach name $chosen {
    lassign [dict get $sigmas $name] coefficient pelgrom sigma factor
    set up [expr {[require [file join $folder runs ${name}_up]] - $nominal}]
    set down [expr {[require [file join $folder runs ${name}_down]] - $nominal}]
    set sensitivity [expr {$up / ($sigma * 1e3)}]
    set model [expr {[string match *nfet* [dict get $devices $name model]] ? "nfet" : "pfet"}]
    lappend rows [list $name $model [dict get $devices $name w] [dict get $devices $name l] \
        [expr {$pelgrom * 1e3}] [expr {$sigma * 1e3}] $sensitivity $up $down]
}
set rows [rank $rows]

set table "device\tmodel\tw_um\tl_um\tsigma_pelgrom_mv\tsigma_kit_mv\tsensitivity_mv_per_mv\tchange_up_mv\tchange_down_mv\n"
set kit_sum 0.0
set pelgrom_sum 0.0
set mean_sum 0.0
foreach row $rows {
    lassign $row name model w l pelgrom sigma sensitivity up down
    append table [join [list $name $model $w $l [format %.4f $pelgrom] [format %.4f $sigma] \
        [format %.5f $sensitivity] [format %.5f $up] [format %.5f $down]] \t]\n
    set kit_sum [expr {$kit_sum + $up ** 2}]
    set pelgrom_sum [expr {$pelgrom_sum + ($sensitivity * $pelgrom) ** 2}]
    set mean_sum [expr {$mean_sum + (($up - $down) / 2.0) ** 2}]
}
write_text [file join $folder sensitivity.tsv] $table

say "\n| Device | W (um) | L (um) | sigma_Vt (mV) | Sensitivity (mV/mV) | At +1 sigma (mV) | At -1 sigma (mV) |"
say "|---|---|---|---|---|---|---|"
foreach row $rows {
    lassign $row name model w l pelgrom sigma sensitivity up down
    say [format "| %s | %s | %s | %.3f | %+.4f | %+.3f | %+.3f |" $name $w $l $sigma $sensitivity $up $down]
}
say [format "\nRSS of the changes at +1 sigma: %.3f mV (kit's sigma), %.3f mV (plain Pelgrom sigma), %.3f mV (half the change from -1 to +1 sigma)" \
    [expr {sqrt($kit_sum)}] [expr {sqrt($pelgrom_sum)}] [expr {sqrt($mean_sum)}]]

# Draw mismatch samples with sign-off's seeds
if {${-samples} > 0} {
    set mc [string map {".param MC_MM_SWITCH=0" ".param MC_MM_SWITCH=1"} $deck]
    if {$mc eq $deck} {
        puts stderr "undershoot_mismatch: the deck does not set MC_MM_SWITCH=0"
        exit 1
    }
    set paths {}
    for {set seed 1} {$seed <= ${-samples}} {incr seed} {
        set sample $mc
        if {[regsub -line {^\.option seed=\S+.*$} $sample ".option seed=$seed" sample] != 1} {
            puts stderr "undershoot_mismatch: the deck sets no seed"
            exit 1
        }
        lappend paths [prepare sample_$seed $sample $cells]
    }
    say "\nundershoot_mismatch: ${-samples} mismatch samples at $corner on $jobs cores"
    run_all $paths
    set values {}
    set lines "seed\tundershoot_mv\n"
    foreach path $paths {
        set value [require $path]
        lappend values $value
        append lines "[string range [file tail $path] 7 end]\t[format %.4f $value]\n"
    }
    write_text [file join $folder samples.tsv] $lines
    lassign [sigma_of $values] mean sigma
    say [format "samples: %d, mean %.3f mV, sigma %.3f mV, from %.3f mV to %.3f mV (nominal %.3f mV)" \
        [llength $values] $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $nominal]
}

# Report the time taken
set times {}
foreach path [array names seconds] {lappend times $seconds($path)}
say [format "\nundershoot_mismatch: %.1f s in all, ngspice runs %.1f s to %.1f s; results in %s" \
    [expr {([clock milliseconds] - $started) / 1000.0}] [tcl::mathfunc::min {*}$times] [tcl::mathfunc::max {*}$times] $folder]
