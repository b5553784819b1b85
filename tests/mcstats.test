# Mismatch statistics tests

source [file join $::cumsize_root lib cumsize.tcl]
set cases [file join $::cumsize_root tests cases mcstats]

proc rounded {stats} {
    dict map {key value} $stats {format %.6g $value}
}

test mcstats-known {three samples give their mean, sigma and margin} -body {
    rounded [cumsize::mcstats::statistics {1.2 1.204 1.196}]
} -result {count 3 mean 1.2 sigma 0.004 margin 9 worst_pct 0.333333}

test mcstats-orders {the worst sample is the same in both orders} -body {
    list [dict get [cumsize::mcstats::statistics {1.21 1.19 1.2}] worst_pct] \
        [dict get [cumsize::mcstats::statistics {1.2 1.19 1.21}] worst_pct]
} -match glob -result {0.83333333333333* 0.83333333333333*}

test mcstats-limit-inside {a sample just inside 3% keeps a positive margin} -body {
    set stats [cumsize::mcstats::statistics {1.2359 1.2359 1.2358}]
    list [expr {[dict get $stats worst_pct] < 3}] [expr {[dict get $stats margin] > 0}]
} -result {1 1}

test mcstats-limit-outside {a mean just past 3% gives a negative margin} -body {
    set stats [cumsize::mcstats::statistics {1.2361 1.2362 1.2361}]
    list [expr {[dict get $stats worst_pct] > 3}] [expr {[dict get $stats margin] < 0}]
} -result {1 1}

test mcstats-one {one sample leaves no sigma} -body {
    cumsize::mcstats::statistics {1.2}
} -returnCodes error -result {1 samples leave no sigma}

test mcstats-read {sample folders give VOUT at both loads} -body {
    cumsize::mcstats::read_samples [file join $cases good]
} -result {ss_cold {{1.2000 1.1990} {1.2040 1.2030} {1.1960 1.1950}}}

test mcstats-report {the report prints each corner and load beside the sizer's sigma} -body {
    set text [cumsize::mcstats::report [file join $cases good] [file join $cases predictions.tsv]]
    puts $text
    list [regexp {ss_cold\s+50u\s+3\s+1\.20000\s+4\.000\s+9\.00s\s+0\.333\s+4\.00 mV} $text] \
        [regexp {ss_cold\s+10m\s+3\s+1\.19900} $text]
} -result {1 1}

test mcstats-missing {a missing folder is refused} -body {
    cumsize::mcstats::read_samples [file join $cases nothing]
} -returnCodes error -match glob -result {*nothing: no dc bench runs*}

test mcstats-empty {a folder without samples is refused} -body {
    cumsize::mcstats::read_samples [file join $cases empty]
} -returnCodes error -match glob -result {*empty: no mismatch samples}

test mcstats-garbled {a VOUT that is not a number is refused} -body {
    cumsize::mcstats::read_samples [file join $cases garbled]
} -returnCodes error -match glob -result {*garbled*run.log: VOUT '1.2x' is not a number}

test mcstats-cut {a log without the VOUT line is refused} -body {
    cumsize::mcstats::read_samples [file join $cases cut]
} -returnCodes error -match glob -result {*ss_cold_sample_2*run.log: no line 'VOUT at the corner*}

test mcstats-no-log {a sample without its log is refused} -body {
    cumsize::mcstats::read_samples [file join $cases nolog]
} -returnCodes error -match glob -result {*ss_cold_sample_2*run.log: missing}

test mcstats-no-prediction {a corner the sizer did not predict is refused} -body {
    cumsize::mcstats::predicted_sigma [file join $cases predictions.tsv] ss_hot
} -returnCodes error -match glob -result {*no prediction for corner ss_hot}
