# Mismatch statistics of sign-off's dc samples

namespace eval ::cumsize::mcstats {
    variable nominal 1.2
    variable limit 0.03
}

# Read VOUT at both loads from every sample folder of a dc bench run
proc ::cumsize::mcstats::read_samples {folder} {
    if {![file isdirectory $folder]} {
        error "$folder: no dc bench runs (run signoff run signoff/ldo.toml first)"
    }
    set samples [dict create]
    foreach run [lsort [glob -nocomplain -directory $folder -type d *_sample_*]] {
        if {![regexp {^(.+)_sample_(\d+)$} [file tail $run] -> corner number]} continue
        set log [file join $run run.log]
        if {![file readable $log]} {
            error "$log: missing"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^VOUT at the corner: (\S+) V at 50 uA,? (\S+) V at 10 mA$} $text -> light heavy]} {
            error "$log: no line 'VOUT at the corner: ... V at 50 uA, ... V at 10 mA'"
        }
        foreach value [list $light $heavy] {
            if {![string is double -strict $value]} {
                error "$log: VOUT '$value' is not a number"
            }
        }
        dict lappend samples $corner [list $light $heavy]
    }
    if {[dict size $samples] == 0} {
        error "$folder: no mismatch samples"
    }
    return $samples
}

# Mean, sigma and the distance in sigma from the mean to the nearer 3% limit
proc ::cumsize::mcstats::statistics {values} {
    variable nominal
    variable limit
    set count [llength $values]
    if {$count < 2} {
        error "$count samples leave no sigma"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set room [expr {$limit * $nominal - abs($mean - $nominal)}]
    set margin [expr {$sigma > 0 ? $room / $sigma : ($room > 0 ? 1e9 : -1e9)}]
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value / $nominal - 1) * 100)}]
    }
    return [dict create count $count mean $mean sigma $sigma margin $margin worst_pct $worst]
}

# Sizer's sigma(VOUT) prediction for a corner, in volts
proc ::cumsize::mcstats::predicted_sigma {path corner} {
    if {![file readable $path]} {
        error "$path: missing (run make check-sizing)"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set keys [split [lindex $lines 1] \t]
    set column [lsearch -exact $keys sigma_mv]
    if {$column < 0} {
        error "$path: no column sigma_mv"
    }
    foreach line [lrange $lines 2 end] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq $corner} {
            return [expr {[lindex $fields $column] * 1e-3}]
        }
    }
    error "$path: no prediction for corner $corner"
}

# Print the table of every corner and load
proc ::cumsize::mcstats::report {folder predictions} {
    set samples [read_samples $folder]
    set text "Mismatch samples of the dc bench, VOUT against 1.2 V +/- 3%\n"
    append text [format "%-8s %-6s %7s %10s %9s %9s %10s %11s\n" corner load samples "mean (V)" "sigma(mV)" "margin" "worst (%)" "sizer sigma"]
    dict for {corner values} $samples {
        set predicted [predicted_sigma $predictions $corner]
        foreach load {50u 10m} index {0 1} {
            set stats [statistics [lmap pair $values {lindex $pair $index}]]
            append text [format "%-8s %-6s %7d %10.5f %9.3f %8.2fs %10.3f %9.2f mV\n" $corner $load \
                [dict get $stats count] [dict get $stats mean] [expr {[dict get $stats sigma] * 1e3}] \
                [dict get $stats margin] [dict get $stats worst_pct] [expr {$predicted * 1e3}]]
        }
    }
    return $text
}
