# Rational fits of a loop gain

namespace eval ::cumsize::fit {
    variable bound 0.01
    variable iterations 40
    variable factor 1.41
}

# Check that a value is a finite real number
proc ::cumsize::fit::number {what value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} real] || abs($real) == Inf} {
        error "$what '$value' is not a finite number"
    }
    return $real
}

# Check that a value is a complex number {re im}
proc ::cumsize::fit::complex {what value} {
    if {[catch {llength $value} length] || $length != 2} {
        error "$what '$value' is not a complex number {re im}"
    }
    lassign $value re im
    list [number "$what, real part," $re] [number "$what, imaginary part," $im]
}

# Check that a value is a whole count
proc ::cumsize::fit::count {what value} {
    if {![string is entier -strict $value] || $value < 0} {
        error "$what '$value' is not a count of zero or more"
    }
    return [expr {int($value)}]
}

# Fit H(s) = N(s)/D(s) to complex samples of a response
#
# N has degree zeros and D degree poles, with D(0) = 1: a loop gain is finite
# at DC, and a response with a pole at the origin cannot be fitted this way.
# The coefficients come back in ascending powers of s in rad/s. Options:
# -bound, the largest relative error accepted at any sample, and -iterations,
# the count of Sanathanan-Koerner passes.
proc ::cumsize::fit::rational {frequencies values zeros poles args} {
    variable bound
    variable iterations
    set options [dict create -bound $bound -iterations $iterations]
    set options [::cumsize::options $options $args]
    set limit [number "bound" [dict get $options -bound]]
    if {$limit <= 0} {
        error "bound '$limit' must be above zero"
    }
    set passes [count "iteration count" [dict get $options -iterations]]
    if {$passes < 1} {
        error "iteration count must be at least 1"
    }

    # check the samples
    set zeros [count "zero count" $zeros]
    set poles [count "pole count" $poles]
    if {[catch {llength $frequencies} samples] || [catch {llength $values} given]} {
        error "frequencies and values must be lists"
    }
    if {$samples != $given} {
        error "$samples frequencies but $given values"
    }
    set unknowns [expr {$zeros + 1 + $poles}]
    if {$samples < $unknowns} {
        error "$samples samples cannot fix $unknowns unknowns ($zeros zeros, $poles poles and the gain)"
    }
    set omegas {}
    set targets {}
    foreach given $frequencies value $values {
        set frequency [number "frequency" $given]
        if {$frequency <= 0} {
            error "frequency '$given' must be above zero"
        }
        set value [complex "value at $given Hz" $value]
        if {[::cumsize::smallsignal::cabs $value] == 0} {
            error "value at $given Hz is zero, so it has no relative error"
        }
        lappend omegas [expr {2 * acos(-1) * $frequency}]
        lappend targets $value
    }

    # scale s by the band's geometric centre
    set low [tcl::mathfunc::min {*}$omegas]
    set high [tcl::mathfunc::max {*}$omegas]
    set scale [expr {sqrt($low * $high)}]
    set points [lmap omega $omegas {list 0.0 [expr {$omega / $scale}]}]

    # start from poles spread evenly in log frequency over the band
    #
    # Levy's unweighted first pass is not used, because over ten decades its
    # top decade outweighs every other and the passes after it start far off.
    set denominator {1.0}
    for {set k 0} {$k < $poles} {incr k} {
        set pole [expr {$low / $scale * pow($high / $low, ($k + 0.5) / $poles)}]
        set denominator [::cumsize::smallsignal::pmul $denominator [list 1.0 [expr {1.0 / $pole}]]]
    }

    # reweight until the denominator settles
    set best ""
    set change ""
    for {set pass 1} {$pass <= $passes} {incr pass} {
        lassign [solve $points $targets $denominator $zeros $poles] numerator next
        set error [worst_error $numerator $next $points $targets]
        if {$best eq "" || $error < [dict get $best error]} {
            set best [dict create numerator $numerator denominator $next error $error pass $pass]
        }
        set change [settled $denominator $next]
        set denominator $next
        if {$change < 1e-10} break
    }

    set error [dict get $best error]
    if {!($error <= $limit)} {
        error [format "the fit with numerator degree %d and denominator degree %d misses the samples by %.4g (relative) after %d passes, above the bound %.3g" \
            $zeros $poles $error [expr {min($pass, $passes)}] $limit]
    }

    # undo the frequency scale
    set numerator {}
    set power 1.0
    foreach coefficient [dict get $best numerator] {
        lappend numerator [expr {$coefficient / $power}]
        set power [expr {$power * $scale}]
    }
    set denominator {}
    set power 1.0
    foreach coefficient [dict get $best denominator] {
        lappend denominator [expr {$coefficient / $power}]
        set power [expr {$power * $scale}]
    }
    return [dict create numerator $numerator denominator $denominator \
        zeros [::cumsize::smallsignal::roots $numerator] poles [::cumsize::smallsignal::roots $denominator] \
        error $error passes [dict get $best pass]]
}

# Return the largest relative change between two denominators
proc ::cumsize::fit::settled {old new} {
    set size 0.0
    foreach coefficient $new {
        set size [expr {max($size, abs($coefficient))}]
    }
    set change 0.0
    foreach a $old b $new {
        set change [expr {max($change, abs($a - $b))}]
    }
    return [expr {$change / $size}]
}

# Solve one Sanathanan-Koerner pass at scaled points
#
# Each row is divided by |D(s)| of the pass before and by |H|, so that the
# linear problem weighs the relative error of N/D at every sample alike.
proc ::cumsize::fit::solve {points targets previous zeros poles} {
    set columns [lrepeat [expr {$zeros + 1 + $poles}] {}]
    set right {}
    foreach point $points target $targets {
        set weight [expr {1.0 / ([::cumsize::smallsignal::cabs [::cumsize::smallsignal::peval $previous $point]] \
            * [::cumsize::smallsignal::cabs $target])}]
        lassign $target hr hi
        set power {1.0 0.0}
        set column 0
        for {set k 0} {$k <= max($zeros, $poles)} {incr k} {
            lassign $power pr pi
            if {$k <= $zeros} {
                set entries [lindex $columns $column]
                lappend entries [expr {$weight * $pr}] [expr {$weight * $pi}]
                lset columns $column $entries
                incr column
            }
            set power [::cumsize::smallsignal::cmul $power $point]
        }
        set power $point
        for {set k 1} {$k <= $poles} {incr k} {
            lassign $power pr pi
            set entries [lindex $columns $column]
            lappend entries [expr {-$weight * ($hr * $pr - $hi * $pi)}] [expr {-$weight * ($hr * $pi + $hi * $pr)}]
            lset columns $column $entries
            incr column
            set power [::cumsize::smallsignal::cmul $power $point]
        }
        lappend right [expr {$weight * $hr}] [expr {$weight * $hi}]
    }
    set solution [least_squares $columns $right]
    set numerator [lrange $solution 0 $zeros]
    set denominator [concat 1.0 [lrange $solution [expr {$zeros + 1}] end]]
    return [list $numerator $denominator]
}

# Solve a least-squares system given by its columns
#
# The columns are brought to unit length and solved by Householder QR rather
# than by the normal equations, which would square a condition number that
# the spread of powers of s already makes large.
proc ::cumsize::fit::least_squares {columns right} {
    set count [llength $columns]

    # equilibrate the columns
    set norms {}
    set scaled {}
    foreach column $columns {
        set sum 0.0
        foreach entry $column {
            set sum [expr {$sum + $entry * $entry}]
        }
        set norm [expr {sqrt($sum)}]
        if {$norm == 0} {
            error "the fit's system has an empty column"
        }
        lappend norms $norm
        lappend scaled [lmap entry $column {expr {$entry / $norm}}]
    }
    set columns $scaled

    # reflect each column onto the diagonal
    set diagonal {}
    for {set j 0} {$j < $count} {incr j} {
        set tail [lrange [lindex $columns $j] $j end]
        set sum 0.0
        foreach entry $tail {
            set sum [expr {$sum + $entry * $entry}]
        }
        set length [expr {sqrt($sum)}]
        if {$length < 1e-13} {
            error "the fit's system is singular: the samples do not fix $count unknowns"
        }
        set alpha [expr {[lindex $tail 0] > 0 ? -$length : $length}]
        lset tail 0 [expr {[lindex $tail 0] - $alpha}]
        set size 0.0
        foreach entry $tail {
            set size [expr {$size + $entry * $entry}]
        }
        lappend diagonal $alpha
        for {set k [expr {$j + 1}]} {$k <= $count} {incr k} {
            set target [expr {$k == $count ? $right : [lindex $columns $k]}]
            set part [lrange $target $j end]
            set dot 0.0
            foreach v $tail entry $part {
                set dot [expr {$dot + $v * $entry}]
            }
            set factor [expr {2.0 * $dot / $size}]
            set part [lmap v $tail entry $part {expr {$entry - $factor * $v}}]
            set target [concat [lrange $target 0 [expr {$j - 1}]] $part]
            if {$k == $count} {
                set right $target
            } else {
                lset columns $k $target
            }
        }
    }

    # substitute back and undo the equilibration
    set solution [lrepeat $count 0.0]
    for {set j [expr {$count - 1}]} {$j >= 0} {incr j -1} {
        set sum [lindex $right $j]
        for {set k [expr {$j + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - [lindex $columns $k $j] * [lindex $solution $k]}]
        }
        lset solution $j [expr {$sum / [lindex $diagonal $j]}]
    }
    set result [lmap value $solution norm $norms {expr {$value / $norm}}]
    foreach value $result {
        if {abs($value) == Inf} {
            error "the fit's system gave an undefined coefficient"
        }
    }
    return $result
}

# Return the worst relative error of N/D over samples at points s
proc ::cumsize::fit::worst_error {numerator denominator points targets} {
    if {[llength $points] == 0 || [llength $points] != [llength $targets]} {
        error "worst error needs as many points as targets, and at least one"
    }
    set worst ""
    foreach point $points target $targets {
        set fitted [::cumsize::smallsignal::cdiv [::cumsize::smallsignal::peval $numerator $point] \
            [::cumsize::smallsignal::peval $denominator $point]]
        set error [expr {[::cumsize::smallsignal::cabs [::cumsize::smallsignal::csub $fitted $target]] \
            / [::cumsize::smallsignal::cabs $target]}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Return the natural frequency and Q of the lowest-frequency complex pair
#
# Q is negative for a pair in the right half-plane, so that it never passes
# against a measured pair in the left one.
proc ::cumsize::fit::pair_q {roots} {
    set lowest ""
    foreach root $roots {
        lassign [complex "root" $root] re im
        if {$im == 0} continue
        set magnitude [expr {hypot($re, $im)}]
        if {$lowest eq "" || $magnitude < [lindex $lowest 0]} {
            set lowest [list $magnitude $re $im]
        }
    }
    if {$lowest eq ""} {
        error "no complex pair among the roots $roots"
    }
    lassign $lowest omega re im
    if {$re == 0} {
        error "the pair at +/-j$omega rad/s lies on the imaginary axis and has no finite Q"
    }
    return [dict create w0 $omega q [expr {-$omega / (2.0 * $re)}] root [list $re [expr {abs($im)}]]]
}

# Return the ratio of a prediction to a measurement and whether it lies within the factor
proc ::cumsize::fit::compare {predicted measured} {
    variable factor
    set predicted [number "prediction" $predicted]
    set measured [number "measurement" $measured]
    if {$measured == 0} {
        error "a measurement of zero leaves no ratio to check"
    }
    set ratio [expr {$predicted / $measured}]
    set within [expr {$ratio >= 1.0 / $factor && $ratio <= $factor}]
    return [dict create ratio $ratio within $within]
}
