# Rational fit tests

source [file join $::cumsize_root lib cumsize.tcl]
source [file join $::cumsize_root lib fit.tcl]
set fit_cases [file join $::cumsize_root tests cases fit]
set fit_scratch [file join $::cumsize_root build tests fit]
file delete -force $fit_scratch
file mkdir $fit_scratch

# Run a linear deck in its own folder once and return that folder
proc fit_deck {name} {
    set run [file join $::fit_scratch $name]
    if {[file exists [file join $run done]]} {
        return $run
    }
    file delete -force $run
    file mkdir $run
    file copy [file join $::fit_cases $name.spice] $run
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    puts "  ngspice $name.spice"
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b $name.spice 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $name.spice: $output"
    }
    close [open [file join $run done] w]
    return $run
}

# Read a response that wrdata wrote as frequency, real and imaginary columns
proc fit_response {deck file} {
    set path [file join [fit_deck $deck] $file]
    if {![file readable $path]} {
        error "$deck.spice wrote no $file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set frequencies {}
    set values {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$file:$number: expected frequency, real and imaginary part, got '$line'"
        }
        lassign $fields frequency re im
        lappend frequencies $frequency
        lappend values [list $re $im]
    }
    if {[llength $frequencies] == 0} {
        error "$file holds no samples"
    }
    return [list $frequencies $values]
}

# Fit a response and print what came out
proc fit_report {label frequencies values zeros poles args} {
    set fit [cumsize::fit::rational $frequencies $values $zeros $poles {*}$args]
    puts [format "  %s: %d samples, %d zeros, %d poles, worst relative error %.3g after %d passes" \
        $label [llength $frequencies] $zeros $poles [dict get $fit error] [dict get $fit passes]]
    foreach key {zeros poles} {
        puts "    $key: [join [lmap root [dict get $fit $key] {format_root $root}] {, }]"
    }
    return $fit
}

proc format_root {root} {
    lassign $root re im
    if {$im == 0} {
        return [format %.4g $re]
    }
    return [format "%.4g%+.4gj" $re $im]
}

# Compare an expected quantity with a fitted one and print both
proc fit_check {label expected fitted} {
    set result [cumsize::fit::compare $expected $fitted]
    puts [format "  %-24s expected %-11.5g fitted %-11.5g ratio %.4g %s" $label $expected $fitted \
        [dict get $result ratio] [expr {[dict get $result within] ? "within 1.41" : "OUTSIDE 1.41"}]]
    return [dict get $result within]
}

# Return the real root of least magnitude
proc lowest_real {roots} {
    set lowest ""
    foreach root $roots {
        lassign $root re im
        if {$im == 0 && ($lowest eq "" || abs($re) < abs($lowest))} {
            set lowest $re
        }
    }
    if {$lowest eq ""} {
        error "no real root among $roots"
    }
    return $lowest
}

# Return the real roots in one half-plane
proc half_plane {roots side} {
    set result {}
    foreach root $roots {
        lassign $root re im
        if {$im == 0 && ($side eq "right" ? $re > 0 : $re < 0)} {
            lappend result $re
        }
    }
    return $result
}

# Three-pole loop

test fit-three-pole-damped {the pair at Q = 0.7 and its dominant pole are recovered within 1.41} -body {
    lassign [fit_response three_pole three_pole_q0p7.txt] frequencies values
    set fit [fit_report "Q = 0.7" $frequencies $values 0 3]
    set pair [cumsize::fit::pair_q [dict get $fit poles]]
    list [fit_check "dominant pole (rad/s)" -1e4 [lowest_real [dict get $fit poles]]] \
        [fit_check "w0 (rad/s)" 1e8 [dict get $pair w0]] [fit_check Q 0.7 [dict get $pair q]]
} -result {1 1 1}

test fit-three-pole-peaked {the pair at Q = 4 and its dominant pole are recovered within 1.41} -body {
    lassign [fit_response three_pole three_pole_q4.txt] frequencies values
    set fit [fit_report "Q = 4" $frequencies $values 0 3]
    set pair [cumsize::fit::pair_q [dict get $fit poles]]
    list [fit_check "dominant pole (rad/s)" -1e4 [lowest_real [dict get $fit poles]]] \
        [fit_check "w0 (rad/s)" 1e8 [dict get $pair w0]] [fit_check Q 4 [dict get $pair q]]
} -result {1 1 1}

test fit-off-by-two {a prediction off by a factor of 2 either way fails against the fitted pair} -body {
    lassign [fit_response three_pole three_pole_q4.txt] frequencies values
    set pair [cumsize::fit::pair_q [dict get [cumsize::fit::rational $frequencies $values 0 3] poles]]
    list [fit_check "Q predicted 8" 8 [dict get $pair q]] [fit_check "Q predicted 2" 2 [dict get $pair q]] \
        [fit_check "w0 predicted 2e8" 2e8 [dict get $pair w0]] [fit_check "w0 predicted 5e7" 5e7 [dict get $pair w0]]
} -result {0 0 0 0}

# Comparison limits

test fit-compare-edges {ratios of 1.41 and 1/1.41 pass, 1.42 and 0.7 fail} -body {
    lmap predicted {1.41 1.42 0.70922 0.7} {
        set result [cumsize::fit::compare $predicted 1.0]
        puts "  predicted $predicted against 1: ratio [dict get $result ratio] within [dict get $result within]"
        dict get $result within
    }
} -result {1 0 1 0}

test fit-compare-sign {a zero in one half-plane never passes against the same zero in the other} -body {
    list [dict get [cumsize::fit::compare 7.5e6 -7.5e6] within] [dict get [cumsize::fit::compare -4.4e7 4.4e7] within] \
        [dict get [cumsize::fit::compare -7.5e6 -7.5e6] within]
} -result {0 0 1}

test fit-compare-zero {a measurement of zero is refused, not passed} -body {
    cumsize::fit::compare 1e6 0
} -returnCodes error -result {a measurement of zero leaves no ratio to check}

test fit-compare-garbled {a prediction that is not a number is refused} -body {
    cumsize::fit::compare 7.26e8rad 4.4e7
} -returnCodes error -result {prediction '7.26e8rad' is not a finite number}

# Review case R6

# Return the zeros of the R6 model from its numerator
#
# N(s) = s^2 gm1 CM C2 + s (gm1 CM G2 - gmp gm3 (C1 + CM)) - gmp (gm1 gm2 + gm3 G1),
# the numerator of the three node equations of r6_model.spice, derived in closed form.
proc r6_zeros {} {
    set gm1 10e-6
    set gm2 10e-6
    set gm3 0.5e-6
    set gmp 0.73e-3
    set g1 [expr {1 / 20e6}]
    set g2 [expr {1 / 20e6}]
    set c1 50e-15
    set c2 1e-12
    set cm 22e-12
    set a [expr {$gm1 * $cm * $c2}]
    set b [expr {$gm1 * $cm * $g2 - $gmp * $gm3 * ($c1 + $cm)}]
    set c [expr {-$gmp * ($gm1 * $gm2 + $gm3 * $g1)}]
    set root [expr {sqrt($b * $b - 4 * $a * $c)}]
    return [list [expr {(-$b - $root) / (2 * $a)}] [expr {(-$b + $root) / (2 * $a)}]]
}

test fit-r6-zeros {the R6 model's zeros are recovered within 1.41, one in each half-plane} -body {
    lassign [r6_zeros] left right
    lassign [fit_response r6_model r6_loop.txt] frequencies values
    set fit [fit_report R6 $frequencies $values 2 3]
    set fitted_left [half_plane [dict get $fit zeros] left]
    set fitted_right [half_plane [dict get $fit zeros] right]
    puts "  left-half-plane zeros [llength $fitted_left], right-half-plane zeros [llength $fitted_right]"
    list [llength $fitted_left] [llength $fitted_right] \
        [fit_check "LHP zero (rad/s)" $left [lindex $fitted_left 0]] \
        [fit_check "RHP zero (rad/s)" $right [lindex $fitted_right 0]] \
        [fit_check "LHP zero as RHP" [expr {-$left}] [lindex $fitted_left 0]]
} -result {1 1 1 1 0}

test fit-r6-published {the published RHP zero of +7.26e8 rad/s is flagged as 16.5 times off} -body {
    lassign [fit_response r6_model r6_loop.txt] frequencies values
    set fit [cumsize::fit::rational $frequencies $values 2 3]
    set fitted_right [lindex [half_plane [dict get $fit zeros] right] 0]
    set result [cumsize::fit::compare 7.26e8 $fitted_right]
    fit_check "published RHP zero" 7.26e8 $fitted_right
    fit_check "published LHP zero" -9.1e6 [lindex [half_plane [dict get $fit zeros] left] 0]
    list [format %.1f [dict get $result ratio]] [dict get $result within]
} -result {16.5 0}

# The sizer's own model

# Build the sizer's loop model at tt, 50 uA and 100 pF from fixed operating points
#
# The points are rounded from a sizing of spec/ldo_1v2.tcl, so that the test
# needs no tables or xschem and runs in a fraction of a second.
proc sizer_loop {} {
    set points {
        MRN1 3.696e-06 2.467e-08 1.902e-14
        M01 1.164e-06 3.644e-09 2.213e-14
        M02 1.164e-06 3.644e-09 2.213e-14
        M04 1.682e-06 4.699e-08 1.753e-14
        MR 6.024e-06 1.786e-07 6.987e-14
        MBH 3.634e-06 2.589e-08 1.905e-14
        MBL 3.634e-06 2.589e-08 1.905e-14
        MHa 3.04e-06 2.143e-08 2.268e-14
        MHb 2.961e-06 2.388e-08 2.266e-14
        MLa 3.04e-06 2.143e-08 2.268e-14
        MLb 2.989e-06 2.412e-08 2.269e-14
        M3 3.762e-06 2.911e-08 8.417e-15
        M4 3.81e-06 2.945e-08 8.426e-15
        MBG 2.738e-05 1.691e-07 1.332e-13
        M12 8.078e-06 5.701e-08 1.686e-14
        M7 2.56e-05 7.423e-07 8.294e-15
        M6 5.647e-06 1.49e-07 1.664e-15
        M5 6.998e-06 4.286e-08 4.061e-15
        MP 7.399e-04 8.985e-05 4.013e-13
        MCN 3.509e-05 2.794e-07 3.92e-14
        MSN 3.388e-05 1.455e-06 2.12e-13
        MPS 1.389e-05 1.147e-07 3.944e-14
    }
    set design [dict create devices {M12 {ratio 2.0}} rd_length 4.1 \
        capacitors {CM 2.07e-12 CD 6.09e-12 CF 5.24e-13 CB 2.07e-12 CR 6.09e-12 CCN 3e-12 CD2 3e-13} \
        corners {{name tt process tt vdd 1.6 temp 27}}]
    foreach {name gm gds cgg} $points {
        dict set design points tt 5e-05 $name [dict create gm $gm gds $gds cgg $cgg]
    }
    set model [cumsize::ldo::model $design tt 5e-05 1e-10]
    return [cumsize::smallsignal::transfer $model SNS VOUT]
}

# Sample L = -N/D on the bench's grid, rounded to the nine digits that wrdata prints
proc sample_loop {numerator denominator} {
    set frequencies {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        set frequency [expr {pow(10.0, $i / 10.0)}]
        lassign [cumsize::smallsignal::response $numerator $denominator $frequency] re im
        lappend frequencies $frequency
        lappend values [list [format %.9g [expr {-$re}]] [format %.9g [expr {-$im}]]]
    }
    return [list $frequencies $values]
}

# Return the roots without the pair that pair_q picked
proc without_pair {roots pair} {
    set w0 [dict get $pair w0]
    set result {}
    foreach root $roots {
        lassign $root re im
        if {$im != 0 && abs(hypot($re, $im) - $w0) < 1e-9 * $w0} continue
        lappend result $root
    }
    return $result
}

test fit-sizer-model {a full-order fit of the sizer's model recovers its dominant pole, its pairs and its real poles below 1e7 rad/s} -body {
    lassign [sizer_loop] numerator denominator
    set known [cumsize::smallsignal::roots $denominator]
    lassign [sample_loop $numerator $denominator] frequencies values
    set fit [fit_report "sizer model" $frequencies $values [expr {[llength $numerator] - 1}] [expr {[llength $denominator] - 1}]]
    set fitted [dict get $fit poles]
    set results [list [fit_check "dominant pole (rad/s)" [lowest_real $known] [lowest_real $fitted]]]

    # every complex pair of the model, then its real poles below 1e7 rad/s
    while {![catch {cumsize::fit::pair_q $known} known_pair]} {
        set fitted_pair [cumsize::fit::pair_q $fitted]
        lappend results [fit_check "pair w0 (rad/s)" [dict get $known_pair w0] [dict get $fitted_pair w0]] \
            [fit_check "pair Q" [dict get $known_pair q] [dict get $fitted_pair q]]
        set known [without_pair $known $known_pair]
        set fitted [without_pair $fitted $fitted_pair]
    }
    foreach root $known {
        lassign $root re im
        if {$im != 0 || abs($re) > 1e7} continue
        set best ""
        foreach candidate $fitted {
            if {[lindex $candidate 1] != 0} continue
            if {$best eq "" || abs(log(abs([lindex $candidate 0]) / abs($re))) < abs(log(abs($best) / abs($re)))} {
                set best [lindex $candidate 0]
            }
        }
        lappend results [fit_check "real pole (rad/s)" $re $best]
    }
    list [llength $results] [lsort -unique $results]
} -match glob -result {* 1}

test fit-sizer-model-short {a three-pole fit of the sizer's ten-pole model is refused as untrustworthy} -body {
    lassign [sizer_loop] numerator denominator
    lassign [sample_loop $numerator $denominator] frequencies values
    cumsize::fit::rational $frequencies $values 2 3
} -returnCodes error -match glob -result {the fit with numerator degree 2 and denominator degree 3 misses the samples by 0.* (relative) after * passes, above the bound 0.01}

# Refusals

test fit-refuse-few {fewer samples than unknowns are refused} -body {
    lassign [fit_response three_pole three_pole_q4.txt] frequencies values
    cumsize::fit::rational [lrange $frequencies 0 2] [lrange $values 0 2] 0 3
} -returnCodes error -result {3 samples cannot fix 4 unknowns (0 zeros, 3 poles and the gain)}

test fit-refuse-mismatch {frequencies and values of different counts are refused} -body {
    lassign [fit_response three_pole three_pole_q4.txt] frequencies values
    cumsize::fit::rational $frequencies [lrange $values 1 end] 0 3
} -returnCodes error -result {201 frequencies but 200 values}

test fit-refuse-frequency {a frequency that is not a number is refused} -body {
    cumsize::fit::rational {1 10 100k 1000} {{1 0} {1 0} {1 0} {1 0}} 0 1
} -returnCodes error -result {frequency '100k' is not a finite number}

test fit-refuse-negative {a frequency of zero or below is refused} -body {
    cumsize::fit::rational {1 10 0 1000} {{1 0} {1 0} {1 0} {1 0}} 0 1
} -returnCodes error -result {frequency '0' must be above zero}

test fit-refuse-value {a value that is not a complex pair of numbers is refused} -body {
    list [catch {cumsize::fit::rational {1 10 100} {{1 0} 1 {1 0}} 0 1} first] $first \
        [catch {cumsize::fit::rational {1 10 100} {{1 0} {1 j0} {1 0}} 0 1} second] $second
} -result {1 {value at 10 Hz '1' is not a complex number {re im}} 1 {value at 10 Hz, imaginary part, 'j0' is not a finite number}}

test fit-refuse-zero {a sample of zero is refused, since it has no relative error} -body {
    cumsize::fit::rational {1 10 100} {{1 0} {0 0} {1 0}} 0 1
} -returnCodes error -result {value at 10 Hz is zero, so it has no relative error}

test fit-refuse-option {an unknown option is refused} -body {
    cumsize::fit::rational {1 10 100} {{1 0} {1 0} {1 0}} 0 1 -tolerance 0.1
} -returnCodes error -result {unknown option '-tolerance': expected one of -bound, -iterations}

test fit-refuse-count {a pole count that is not a whole number is refused} -body {
    cumsize::fit::rational {1 10 100} {{1 0} {1 0} {1 0}} 0 1.5
} -returnCodes error -result {pole count '1.5' is not a count of zero or more}

test fit-refuse-untrusted {a fit that misses the samples by more than its bound is never returned} -body {
    lassign [fit_response three_pole three_pole_q4.txt] frequencies values
    set status [catch {cumsize::fit::rational $frequencies $values 0 1} message]
    puts "  one pole for three: $message"
    list $status [string match {the fit with numerator degree 0 and denominator degree 1 misses the samples by * above the bound 0.01} $message]
} -result {1 1}

test fit-refuse-bound {a tighter bound than the data allow refuses a fit that the default accepts} -body {
    lassign [fit_response r6_model r6_loop.txt] frequencies values
    cumsize::fit::rational $frequencies $values 2 3 -bound 1e-12
} -returnCodes error -match glob -result {the fit with numerator degree 2 and denominator degree 3 misses the samples by *, above the bound 1e-12}

# Picks in both orders

test fit-pair-orders {the lowest-frequency pair is picked whichever pair comes first} -body {
    set low {{-1.0 10.0} {-1.0 -10.0}}
    set high {{-100.0 1000.0} {-100.0 -1000.0}}
    set first [cumsize::fit::pair_q [concat $low $high]]
    set second [cumsize::fit::pair_q [concat $high $low]]
    puts "  low pair first: w0 [dict get $first w0] Q [dict get $first q]; high pair first: w0 [dict get $second w0] Q [dict get $second q]"
    list [format %.4f [dict get $first w0]] [format %.4f [dict get $first q]] \
        [format %.4f [dict get $second w0]] [format %.4f [dict get $second q]]
} -result {10.0499 5.0249 10.0499 5.0249}

test fit-pair-real {real roots are passed over when a pair lies above them} -body {
    dict get [cumsize::fit::pair_q {{-1.0 0.0} {-3.0 4.0} {-3.0 -4.0}}] w0
} -result 5.0

test fit-pair-right {a pair in the right half-plane has a negative Q} -body {
    dict get [cumsize::fit::pair_q {{3.0 4.0} {3.0 -4.0}}] q
} -result [expr {-5.0 / 6.0}]

test fit-pair-none {roots without a complex pair are refused} -body {
    cumsize::fit::pair_q {{-1.0 0.0} {-2.0 0.0}}
} -returnCodes error -result {no complex pair among the roots {-1.0 0.0} {-2.0 0.0}}

test fit-pair-garbled {a root that is not a complex pair is refused} -body {
    cumsize::fit::pair_q {{-1.0 2.0} -1.0}
} -returnCodes error -result {root '-1.0' is not a complex number {re im}}

test fit-error-orders {the worst relative error is the greatest whichever sample comes first} -body {
    set points {{0.0 1.0} {0.0 2.0}}
    set targets {{1.1 0.0} {1.5 0.0}}
    list [format %.4f [cumsize::fit::worst_error {1.0} {1.0} $points $targets]] \
        [format %.4f [cumsize::fit::worst_error {1.0} {1.0} [lreverse $points] [lreverse $targets]]]
} -result {0.3333 0.3333}
