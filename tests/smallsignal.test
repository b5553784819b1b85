# Small-signal margin tests

source [file join $::cumsize_root lib cumsize.tcl]

# Return {numerator denominator} of L = -N/D for gain a0, poles p1, p2 and a zero z (rad/s)
proc two_pole_loop {a0 p1 p2 {z ""}} {
    set numerator [list [expr {-$a0}]]
    if {$z ne ""} {
        set numerator [::cumsize::smallsignal::pmul $numerator [list 1.0 [expr {1.0 / $z}]]]
    }
    set denominator [::cumsize::smallsignal::pmul [list 1.0 [expr {1.0 / $p1}]] [list 1.0 [expr {1.0 / $p2}]]]
    return [list $numerator $denominator]
}

# Find the frequency where a magnitude function falls through one, by bisection
proc falling_unity {magnitude low high} {
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {[$magnitude $f] > 1} {set low $f} else {set high $f}
    }
    return $f
}

proc upward_magnitude {f} {
    set w [expr {2 * acos(-1) * $f}]
    expr {0.1 * sqrt(1 + ($w / (2 * acos(-1))) ** 2) / sqrt((1 + ($w / 100.0) ** 2) * (1 + ($w / 7.07e5) ** 2))}
}

test smallsignal-margin-two-pole {a two-pole loop reads its calculated margin at its one crossing} -body {
    lassign [two_pole_loop 1e4 100.0 7.07e5] numerator denominator
    set result [::cumsize::smallsignal::margins $numerator $denominator]
    set w [expr {2 * acos(-1) * [dict get $result unity_hz]}]
    set expected [expr {180 - (atan($w / 100.0) + atan($w / 7.07e5)) * 180 / acos(-1)}]
    puts [format "  margin %.3f deg, calculated %.3f deg" [dict get $result phase_margin] $expected]
    list [llength [dict get $result crossings]] [lindex [dict get $result crossings] 0 2] \
        [expr {abs([dict get $result phase_margin] - $expected) < 0.5}]
} -result {1 down 1}

test smallsignal-upward-first {a loop that rises through unity first reads unity_hz at its downward crossing} -body {
    lassign [two_pole_loop 1e-1 100.0 7.07e5 [expr {2 * acos(-1)}]] numerator denominator
    set result [::cumsize::smallsignal::margins $numerator $denominator]
    set expected [falling_unity upward_magnitude 1e3 1e9]
    puts [format "  unity %.4g Hz, calculated %.4g Hz; crossings %s" [dict get $result unity_hz] $expected [dict get $result crossings]]
    list [lmap crossing [dict get $result crossings] {lindex $crossing 2}] \
        [expr {abs([dict get $result unity_hz] / $expected - 1) < 0.01}]
} -result {{up down} 1}

test smallsignal-only-upward {a loop that only rises through unity is refused} -body {
    lassign [two_pole_loop 1e-1 1e12 1e13 [expr {2 * acos(-1)}]] numerator denominator
    ::cumsize::smallsignal::margins $numerator $denominator
} -returnCodes error -match glob -result {*never crosses unity downward*}

test smallsignal-no-crossing {a loop that never reaches unity is refused} -body {
    lassign [two_pole_loop 1e-3 100.0 7.07e5] numerator denominator
    ::cumsize::smallsignal::margins $numerator $denominator
} -returnCodes error -match glob -result {*never crosses unity*}
