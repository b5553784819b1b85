# Small-signal nodal models

# Polynomials are lists of real coefficients in ascending powers of s.
# Complex numbers are {re im} pairs.

namespace eval ::cumsize::smallsignal {}

# Complex arithmetic
proc ::cumsize::smallsignal::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::cumsize::smallsignal::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::cumsize::smallsignal::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::cumsize::smallsignal::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc ::cumsize::smallsignal::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Polynomial arithmetic
proc ::cumsize::smallsignal::padd {p q} {
    set result {}
    set n [expr {max([llength $p], [llength $q])}]
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {$i < [llength $p] ? [lindex $p $i] : 0.0}]
        set b [expr {$i < [llength $q] ? [lindex $q $i] : 0.0}]
        lappend result [expr {$a + $b}]
    }
    return $result
}

proc ::cumsize::smallsignal::pscale {p factor} {
    lmap coefficient $p {expr {$coefficient * $factor}}
}

proc ::cumsize::smallsignal::pmul {p q} {
    set result [lrepeat [expr {[llength $p] + [llength $q] - 1}] 0.0]
    for {set i 0} {$i < [llength $p]} {incr i} {
        for {set j 0} {$j < [llength $q]} {incr j} {
            lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + [lindex $p $i] * [lindex $q $j]}]
        }
    }
    return $result
}

# Drop leading coefficients that are zero against the polynomial's scale
proc ::cumsize::smallsignal::ptrim {p} {
    set scale 0.0
    foreach coefficient $p {
        set scale [expr {max($scale, abs($coefficient))}]
    }
    while {[llength $p] > 1 && abs([lindex $p end]) <= 1e-300} {
        set p [lrange $p 0 end-1]
    }
    return $p
}

proc ::cumsize::smallsignal::peval {p s} {
    set result {0.0 0.0}
    for {set i [expr {[llength $p] - 1}]} {$i >= 0} {incr i -1} {
        set result [cadd [cmul $result $s] [list [lindex $p $i] 0.0]]
    }
    return $result
}

# Roots of a real polynomial by the Aberth-Ehrlich iteration
#
# The variable is scaled so that the roots lie near the unit circle first,
# because the coefficients of a model span fifty decades and more.
proc ::cumsize::smallsignal::roots {p} {
    set p [ptrim $p]
    set degree [expr {[llength $p] - 1}]
    if {$degree < 1} {
        return {}
    }
    set zeros 0
    while {[lindex $p 0] == 0 && $degree > 0} {
        set p [lrange $p 1 end]
        incr degree -1
        incr zeros
    }
    set result [lrepeat $zeros {0.0 0.0}]
    if {$degree == 0} {
        return $result
    }
    set scale [expr {pow(abs([lindex $p 0] / [lindex $p end]), 1.0 / $degree)}]
    set monic {}
    for {set i 0} {$i <= $degree} {incr i} {
        lappend monic [expr {[lindex $p $i] * pow($scale, $i) / ([lindex $p end] * pow($scale, $degree))}]
    }
    set derivative {}
    for {set i 1} {$i <= $degree} {incr i} {
        lappend derivative [expr {$i * [lindex $monic $i]}]
    }

    # start on circles from the Newton polygon, so that roots decades apart start near their own size
    set points {}
    for {set i 0} {$i <= $degree} {incr i} {
        set a [expr {abs([lindex $monic $i])}]
        lappend points [list $i [expr {$a > 0 ? log($a) : -1e300}]]
    }
    set hull {}
    foreach point $points {
        if {[lindex $point 1] <= -1e299} continue
        while {[llength $hull] >= 2} {
            lassign [lindex $hull end-1] x1 y1
            lassign [lindex $hull end] x2 y2
            lassign $point x3 y3
            if {($x2 - $x1) * ($y3 - $y1) - ($y2 - $y1) * ($x3 - $x1) >= 0} {
                set hull [lrange $hull 0 end-1]
            } else {
                break
            }
        }
        lappend hull $point
    }
    set estimates {}
    set count 0
    for {set h 0} {$h < [llength $hull] - 1} {incr h} {
        lassign [lindex $hull $h] x1 y1
        lassign [lindex $hull [expr {$h + 1}]] x2 y2
        set radius [expr {exp(($y1 - $y2) / ($x2 - $x1))}]
        for {set k 0} {$k < $x2 - $x1} {incr k} {
            set angle [expr {2 * acos(-1) * $k / ($x2 - $x1) + 0.4 + 0.7 * $count}]
            lappend estimates [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
            incr count
        }
    }
    for {set iteration 0} {$iteration < 500} {incr iteration} {
        set largest 0.0
        for {set k 0} {$k < $degree} {incr k} {
            set z [lindex $estimates $k]
            set value [peval $monic $z]
            if {[cabs $value] == 0} continue
            set ratio [cdiv $value [peval $derivative $z]]
            set sum {0.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j != $k} {
                    set sum [cadd $sum [cdiv {1.0 0.0} [csub $z [lindex $estimates $j]]]]
                }
            }
            set step [cdiv $ratio [csub {1.0 0.0} [cmul $ratio $sum]]]
            set z [csub $z $step]
            set largest [expr {max($largest, [cabs $step] / max(1e-300, [cabs $z]))}]
            lset estimates $k $z
        }
        # clustered roots stall near 1e-9, far below what a prediction needs
        if {$largest < 1e-8} break
    }
    if {$largest > 1e-6} {
        error "root finding did not converge (last relative step $largest)"
    }
    foreach z $estimates {
        lassign $z re im
        if {abs($im) < 1e-9 * hypot($re, $im)} {
            set im 0.0
        }
        lappend result [list [expr {$re * $scale}] [expr {$im * $scale}]]
    }
    return [lsort -real -index 0 -decreasing $result]
}

# Build a model from element lines
#
#   g A B value         conductance between nodes A and B (0 is ground)
#   c A B value         capacitance between nodes A and B
#   gm TO FROM CP CN v  current v*(V(CP)-V(CN)) out of FROM into TO
proc ::cumsize::smallsignal::model {nodes elements} {
    set index [dict create 0 -1]
    set i 0
    foreach node $nodes {
        if {$node eq "0" || [dict exists $index $node]} {
            error "node '$node' is ground or listed twice"
        }
        dict set index $node $i
        incr i
    }
    set size [llength $nodes]
    set conductance [lrepeat $size [lrepeat $size 0.0]]
    set capacitance [lrepeat $size [lrepeat $size 0.0]]
    foreach element $elements {
        set kind [lindex $element 0]
        switch -- $kind {
            g - c {
                if {[llength $element] != 4} {
                    error "element '$element' needs two nodes and a value"
                }
                lassign $element kind a b value
                set matrix [expr {$kind eq "g" ? "conductance" : "capacitance"}]
                foreach {row column sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
                    stamp $matrix $index $row $column [expr {$sign * $value}]
                }
            }
            gm {
                if {[llength $element] != 6} {
                    error "element '$element' needs four nodes and a value"
                }
                lassign $element kind to from positive negative value
                # the source's current enters the equations with the sign of a load
                foreach {row column sign} [list $to $positive -1 $to $negative 1 $from $positive 1 $from $negative -1] {
                    stamp conductance $index $row $column [expr {$sign * $value}]
                }
            }
            default {
                error "unknown element '$element'"
            }
        }
    }
    return [dict create nodes $nodes index $index conductance $conductance capacitance $capacitance]
}

proc ::cumsize::smallsignal::stamp {matrix index row column value} {
    upvar 1 $matrix entries
    foreach node [list $row $column] {
        if {![dict exists $index $node]} {
            error "node '$node' is not in the model"
        }
    }
    set r [dict get $index $row]
    set c [dict get $index $column]
    if {$r < 0 || $c < 0} return
    lset entries $r $c [expr {[lindex $entries $r $c] + $value}]
}

# Return the transfer function from a driven node to an output node as {numerator denominator}
proc ::cumsize::smallsignal::transfer {model input output} {
    set nodes [dict get $model nodes]
    set index [dict get $model index]
    foreach node [list $input $output] {
        if {![dict exists $index $node] || $node eq "0"} {
            error "node '$node' is not in the model"
        }
    }
    set driven [dict get $index $input]
    set free {}
    for {set i 0} {$i < [llength $nodes]} {incr i} {
        if {$i != $driven} {lappend free $i}
    }

    # polynomial matrix of the free nodes and the drive column
    set matrix {}
    set drive {}
    foreach r $free {
        set row {}
        foreach c $free {
            lappend row [list [lindex [dict get $model conductance] $r $c] [lindex [dict get $model capacitance] $r $c]]
        }
        lappend matrix $row
        lappend drive [list [expr {-[lindex [dict get $model conductance] $r $driven]}] \
            [expr {-[lindex [dict get $model capacitance] $r $driven]}]]
    }
    set denominator [determinant $matrix]
    set position [lsearch -exact $free [dict get $index $output]]
    for {set r 0} {$r < [llength $free]} {incr r} {
        lset matrix $r $position [lindex $drive $r]
    }
    set numerator [determinant $matrix]
    return [list [ptrim $numerator] [ptrim $denominator]]
}

# Determinant of a matrix of polynomials
#
# The expansion runs along the rows with a memo over the set of columns used,
# which takes n*2^n products instead of n! for the eight nodes of a model.
proc ::cumsize::smallsignal::determinant {matrix} {
    set size [llength $matrix]
    set memo [dict create 0 {1.0}]
    for {set mask 1} {$mask < (1 << $size)} {incr mask} {
        set columns {}
        for {set c 0} {$c < $size} {incr c} {
            if {$mask & (1 << $c)} {lappend columns $c}
        }
        set row [expr {[llength $columns] - 1}]
        set sum {0.0}
        set position 0
        foreach c $columns {
            set entry [lindex $matrix $row $c]
            set rest [expr {$mask & ~(1 << $c)}]
            if {[llength [lsearch -all -not -exact $entry 0.0]] > 0 && [dict exists $memo $rest]} {
                set term [pmul $entry [dict get $memo $rest]]
                if {($row + $position) % 2} {
                    set term [pscale $term -1]
                }
                set sum [padd $sum $term]
            }
            incr position
        }
        dict set memo $mask $sum
    }
    return [dict get $memo [expr {(1 << $size) - 1}]]
}

# Evaluate a ratio of polynomials at s = j*2*pi*f
proc ::cumsize::smallsignal::response {numerator denominator frequency} {
    set s [list 0.0 [expr {2 * acos(-1) * $frequency}]]
    cdiv [peval $numerator $s] [peval $denominator $s]
}

# Margins of a loop gain L = -numerator/denominator over a log grid
#
# The phase is unwrapped from the lowest frequency. The phase margin is the
# least over every unity-gain crossing, and the gain margin the least
# attenuation over every crossing of -180 deg plus a multiple of 360 deg.
# unity_hz is the first crossing downward, where the gain falls through 1.
proc ::cumsize::smallsignal::margins {numerator denominator {start 1.0} {stop 1e10} {per_decade 200}} {
    set points [expr {int(round(log10($stop / $start) * $per_decade))}]
    set previous_phase ""
    set samples {}
    for {set i 0} {$i <= $points} {incr i} {
        set frequency [expr {$start * pow(10.0, double($i) / $per_decade)}]
        set value [response $numerator $denominator $frequency]
        set loop [list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]]
        set magnitude [cabs $loop]
        set phase [expr {atan2([lindex $loop 1], [lindex $loop 0]) * 180 / acos(-1)}]
        if {$previous_phase ne ""} {
            while {$phase - $previous_phase > 180} {set phase [expr {$phase - 360}]}
            while {$phase - $previous_phase < -180} {set phase [expr {$phase + 360}]}
        }
        set previous_phase $phase
        lappend samples [list $frequency [expr {20 * log10(max($magnitude, 1e-300))}] $phase]
    }

    set crossings {}
    set phase_margin ""
    set gain_margin ""
    set phase_crossings {}
    for {set i 1} {$i < [llength $samples]} {incr i} {
        lassign [lindex $samples [expr {$i - 1}]] f0 g0 p0
        lassign [lindex $samples $i] f1 g1 p1
        if {($g0 > 0) != ($g1 > 0)} {
            set fraction [expr {$g0 / ($g0 - $g1)}]
            set frequency [expr {$f0 * pow($f1 / $f0, $fraction)}]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            set margin [expr {180 + $phase}]
            lappend crossings [list $frequency $margin [expr {$g0 > 0 ? "down" : "up"}]]
            if {$phase_margin eq "" || $margin < $phase_margin} {
                set phase_margin $margin
            }
        }
        set k0 [expr {floor(($p0 + 180) / 360.0)}]
        set k1 [expr {floor(($p1 + 180) / 360.0)}]
        if {$k0 != $k1} {
            set target [expr {360 * max($k0, $k1) - 180}]
            set fraction [expr {($target - $p0) / ($p1 - $p0)}]
            set gain [expr {$g0 + $fraction * ($g1 - $g0)}]
            set frequency [expr {$f0 * pow($f1 / $f0, $fraction)}]
            lappend phase_crossings [list $frequency [expr {-$gain}]]
            if {$gain_margin eq "" || -$gain < $gain_margin} {
                set gain_margin [expr {-$gain}]
            }
        }
    }
    set gain_at_top 0
    if {$gain_margin eq ""} {
        set gain_margin [expr {-[lindex $samples end 1]}]
        set gain_at_top 1
    }
    if {$phase_margin eq ""} {
        error "the loop gain never crosses unity between $start Hz and $stop Hz"
    }
    set dc [lindex $samples 0 1]
    set unity ""
    foreach crossing $crossings {
        if {[lindex $crossing 2] eq "down"} {
            set unity [lindex $crossing 0]
            break
        }
    }
    if {$unity eq ""} {
        error "the loop gain never crosses unity downward between $start Hz and $stop Hz"
    }
    return [dict create phase_margin $phase_margin gain_margin $gain_margin gain_at_top $gain_at_top \
        crossings $crossings phase_crossings $phase_crossings dc_gain_db $dc unity_hz $unity]
}

# Count the closed-loop poles in the right half-plane for L = -numerator/denominator
proc ::cumsize::smallsignal::closed_loop_rhp {numerator denominator} {
    set characteristic [padd $denominator [pscale $numerator -1]]
    set count 0
    foreach root [roots $characteristic] {
        if {[lindex $root 0] > 0} {
            incr count
        }
    }
    return $count
}
