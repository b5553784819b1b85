# Bench measurement tests

set benches [file join $::cumsize_root blocks ldo benches]
set decks [file join $::cumsize_root tests cases measure]
set scratch [file join $::cumsize_root build tests measure]
file delete -force $scratch
file mkdir $scratch

# Read a file whole
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Put the bench's shared measurement lines into a deck and run it
proc run_measured {name text measurement} {
    set lines [slurp [file join $::benches $measurement.ngspice]]
    if {[string first "* @MEASURE@" $text] < 0} {
        error "deck $name has no measurement marker"
    }
    set text [string map [list "* @MEASURE@" $lines] $text]
    set run [file join $::scratch $name]
    file mkdir $run
    set channel [open [file join $run deck.spice] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set here [pwd]
    cd $run
    # Keep stderr apart, because ngspice buffers stdout and a merged note can split a figure line
    set status [catch {exec ngspice -b deck.spice 2> ngspice.err} output]
    set channel [open ngspice.err r]
    append output \n [read $channel]
    close $channel
    cd $here
    if {$status || [regexp -nocase {error} $output]} {
        error "ngspice failed on $name: [string range $output end-400 end]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    puts "  $name: $figures"
    return $figures
}

# The review deck's circuit with the bench's loop-gain lines
proc review_open_loop {} {
    set text [slurp [file join $::cumsize_root tests cases review light_load_open_loop.spice]]
    set cut [string first ".control" $text]
    if {$cut < 0} {
        error "light_load_open_loop.spice has no .control block"
    }
    return "[string range $text 0 [expr {$cut - 1}]].control\nset num_threads=1\nac dec 200 1 1g\nlet tl = v(out)\n* @MEASURE@\nquit\n.endc\n.end\n"
}

# Margins

test measure-r1-margin {the least margin over every crossing reads -22.47 deg on the R1 loop, not 84.6} -body {
    set figures [run_measured r1_open [review_open_loop] margins]
    list [expr {abs([dict get $figures pm_deg] + 22.47) <= 0.1}] [expr {[dict get $figures gain_margin_db] < 0}] \
        [expr {[dict get $figures gbw_hz] < 1.8e6}]
} -result {1 1 1}

test measure-stable-margin {a two-pole loop reads its calculated phase margin within 0.5 deg} -body {
    # calculate the crossing of A0 / ((1 + s/p1)(1 + s/p2)) by bisection
    set a0 1e4
    set p1 100.0
    set p2 7.07e5
    set low 1.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set w [expr {sqrt($low * $high)}]
        set gain [expr {$a0 / sqrt((1 + ($w / $p1) ** 2) * (1 + ($w / $p2) ** 2))}]
        if {$gain > 1} {set low $w} else {set high $w}
    }
    set expected [expr {180 - (atan($w / $p1) + atan($w / $p2)) * 180 / acos(-1)}]
    set figures [run_measured stable45_open [slurp [file join $decks stable45_open.spice]] margins]
    puts [format "  calculated %.3f deg at %.4g Hz" $expected [expr {$w / (2 * acos(-1))}]]
    list [expr {abs([dict get $figures pm_deg] - $expected) <= 0.5}] \
        [expr {abs([dict get $figures gbw_hz] / ($w / (2 * acos(-1))) - 1) < 0.01}]
} -result {1 1}

test measure-upward-first {a loop that rises through unity before it falls reads gbw_hz at the downward crossing} -body {
    # scale the two-pole loop to 0.1 at DC and add a zero at 1 Hz, so it crosses up near 10 Hz
    set low 1e3
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set w [expr {2 * acos(-1) * $f}]
        set gain [expr {0.1 * sqrt(1 + $f ** 2) / sqrt((1 + ($w / 100.0) ** 2) * (1 + ($w / 7.07e5) ** 2))}]
        if {$gain > 1} {set low $f} else {set high $f}
    }
    set text [string map {"let tl = v(out)" "let tl = v(out)*1e-5*(1 + j(real(frequency)))"} [slurp [file join $decks stable45_open.spice]]]
    set figures [run_measured upward_open $text margins]
    puts [format "  calculated downward crossing at %.4g Hz" $f]
    expr {abs([dict get $figures gbw_hz] / $f - 1) < 0.01}
} -result 1

test measure-r8-margins-pass {the R8 loop passes both margins, which is why the ring ratio exists} -body {
    set figures [run_measured r8_open [slurp [file join $decks r8_open.spice]] margins]
    list [expr {[dict get $figures pm_deg] >= 45}] [expr {[dict get $figures gain_margin_db] >= 6}]
} -result {1 1}

test measure-no-crossing {a loop that never reaches unity prints no phase margin} -body {
    set text [string map {"let tl = v(out)" "let tl = v(out)/1e6"} [slurp [file join $decks stable45_open.spice]]]
    set figures [run_measured flat_open $text margins]
    list [dict exists $figures pm_deg] [dict exists $figures gbw_hz]
} -result {0 0}

# Ring ratio

test measure-ring-r1 {the R1 closed loop, which grows, reads above 0.5} -body {
    set figures [run_measured r1_closed [slurp [file join $decks r1_closed.spice]] ring]
    expr {[dict get $figures ring_ratio] > 0.5}
} -result 1

test measure-ring-r8 {the R8 closed loop, whose margins pass, reads above 0.5} -body {
    set figures [run_measured r8_closed [slurp [file join $decks r8_closed.spice]] ring]
    expr {[dict get $figures ring_ratio] > 0.5}
} -result 1

test measure-ring-stable {a loop with 45 deg of margin reads well below 0.5} -body {
    set figures [run_measured stable45_closed [slurp [file join $decks stable45_closed.spice]] ring]
    expr {[dict get $figures ring_ratio] < 0.05}
} -result 1

test measure-ring-still {a kick that moves nothing prints no ring ratio} -body {
    set text [string map {"pwl(0 0 1u 0 1.01u 1m)" "pwl(0 0 1u 0 1.01u 0)"} [slurp [file join $decks stable45_closed.spice]]]
    set figures [run_measured still_closed $text ring]
    dict exists $figures ring_ratio
} -result 0
