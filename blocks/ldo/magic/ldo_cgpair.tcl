# Common-gate pMOS pairs of the LDO

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root lib schematic.tcl]
source [file join $root lib magic.tcl]
interp alias {} rect {} ::cumsize::magic::rect
interp alias {} extent {} ::cumsize::magic::extent

# Return the unit order of one row, ABBA repeated
proc row_order {units} {
    set order {}
    for {set i 0} {$i < $units} {incr i} {
        lappend order [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}]
    }
    return $order
}

# Draw a horizontal n-tap strip over x1 to x2 on the centre line y
proc tap_strip {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    rect li [expr {$x1 + 0.06}] [expr {$y - 0.085}] [expr {$x2 - 0.06}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect nsc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# Draw a vertical p-tap column on local interconnect between the ring sides
proc tap_column {x y1 y2} {
    rect psd [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.5}] [expr {$x + 0.085}] [expr {$y2 - 0.5}]
}

proc draw {schematic output} {
    # Read the sizes
    foreach device {MHa MHb MLa MLb} {
        set width($device) [cumsize::schematic::size $schematic $device W]
        set length($device) [cumsize::schematic::size $schematic $device L]
        set fingers($device) [cumsize::schematic::count $schematic $device nf]
        puts "ldo_cgpair: $device W = $width($device) um, L = $length($device) um, nf = $fingers($device)"
    }
    foreach {first second} {MHa MHb MLa MLb} {
        if {$width($first) != $width($second) || $length($first) != $length($second)
                || $fingers($first) != $fingers($second)} {
            error "$schematic: $first and $second must have the same W, L and nf for a matched pair"
        }
    }
    if {$fingers(MHa) != $fingers(MLa)} {
        error "$schematic: MHa has nf = $fingers(MHa) but MLa has nf = $fingers(MLa), and the two pairs share their well columns"
    }
    set units $fingers(MHa)
    if {$units % 2 != 0} {
        error "$schematic: nf = $units is odd, but each row holds the units of both devices in ABBA groups"
    }
    if {$units < 4} {
        error "$schematic: nf = $units leaves fewer than the four well gaps that the met3 lines of VGH, VO1, N3 and VGL need"
    }

    # Describe the rows, straps listed from the channel outwards
    # Row H sits above the gate channel and row L below it. Column A holds the
    # devices whose source is VR, column B those whose source is SNS.
    set rows {H L}
    array set row_devices {H {A MHa B MHb} L {A MLb B MLa}}
    array set row_nets {
        H {A {source VR drain VGH} B {source SNS drain VO1}}
        L {A {source VR drain N3} B {source SNS drain VGL}}
    }
    array set row_straps {H {VGH VO1 SNS VR} L {VGL N3 SNS VR}}
    array set row_gate {H VGH L VGL}

    # Fit four source and drain straps over each finger
    # Each strap must hold a via2 region of 0.28 um inside a 0.1 um border.
    set strap_gap 0.25
    foreach row $rows {
        set device [dict get $row_devices($row) A]
        set finger_width($row) [expr {double($width($device)) / $units}]
        set gate_length($row) $length($device)
        set strap($row) [expr {($finger_width($row) - 0.1 - 3 * $strap_gap) / 4.0}]
        if {$strap($row) < 0.48 - 1e-9} {
            error "$schematic: $device finger width W/nf = $finger_width($row) um is under the 2.77 um that four met2 straps with via2 need"
        }
        puts "ldo_cgpair: row $row finger width [format %.3f $finger_width($row)] um, L = $gate_length($row) um"
    }

    cumsize::magic::start ldo_cgpair $output

    # Generate one unit per row with its gate contact towards the channel
    set cell(H) [cumsize::magic::device sky130_fd_pr__pfet_01v8 w $finger_width(H) l $gate_length(H) nf 1 guard 0 topc 0 botc 1]
    set cell(L) [cumsize::magic::device sky130_fd_pr__pfet_01v8 w $finger_width(L) l $gate_length(L) nf 1 guard 0 topc 1 botc 0]
    set unit_width 0
    foreach row $rows {
        lassign [extent [cumsize::magic::shapes $cell($row) pdiff]] diff_left diff_bottom($row) diff_right diff_top($row)
        lassign [extent [cumsize::magic::shapes $cell($row) poly]] - poly_bottom($row) - poly_top($row)
        set columns($row) [lsort -real [lmap r [cumsize::magic::shapes $cell($row) pdiffc] {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}]]
        set pads {}
        foreach r [cumsize::magic::shapes $cell($row) metal1] {
            if {[lindex $r 1] >= $diff_top($row) || [lindex $r 3] <= $diff_bottom($row)} {lappend pads $r}
        }
        set pad($row) [extent $pads]
        set unit_width [expr {max($unit_width, $diff_right - $diff_left)}]
    }

    # Space the units by the diffusion rule inside a well
    # Wells of different nets are kept 1.4 um apart, over the 1.27 um rule, to
    # leave room for a p-tap column and a met3 line in each gap.
    set well_margin 0.18
    set well_gap 1.4
    set pitch [expr {$unit_width + 0.27}]
    set well_pitch [expr {$unit_width + 2 * $well_margin + $well_gap}]
    puts "ldo_cgpair: unit pitch [format %.3f $pitch] um inside a well, [format %.3f $well_pitch] um across wells"

    # Group the columns into wells, a dummy at each end
    # Every unit turns its source towards the well edge, so each device has as
    # many units with the current to the left as to the right.
    set order [row_order [expr {2 * $units}]]
    set kinds [concat A $order A]
    set positions [llength $kinds]
    set x 0.0
    set column_x {}
    set wells {}
    for {set i 0} {$i < $positions} {incr i} {
        set kind [lindex $kinds $i]
        if {$i > 0} {
            if {$kind eq [lindex $kinds [expr {$i - 1}]]} {
                set x [expr {$x + $pitch}]
                lset wells end 2 $i
            } else {
                set x [expr {$x + $well_pitch}]
                lappend wells [list $kind $i $i]
            }
        } else {
            lappend wells [list $kind 0 0]
        }
        lappend column_x $x
    }
    set last [expr {$positions - 1}]
    for {set i 1} {$i < $last} {incr i} {
        set faces_gap [expr {[lindex $kinds $i] ne [lindex $kinds [expr {$i - 1}]]}]
        set source_side($i) [expr {$faces_gap ? "left" : "right"}]
    }
    foreach row $rows {
        set names [list dummy]
        foreach kind $order {lappend names [dict get $row_devices($row) $kind]}
        lappend names dummy
        puts "ldo_cgpair: row $row [join $names { }]"
    }
    puts "ldo_cgpair: wells [join [lmap w $wells {expr {[lindex $w 0] eq "A" ? "VR" : "SNS"}}] { | }]"

    # Place the rows about a gate channel at y = 0
    # The two gate bars are 0.4 um high and 0.3 um apart.
    set bar_height 0.4
    set y(H) [expr {0.15 + $bar_height - [lindex $pad(H) 3]}]
    set y(L) [expr {-0.15 - $bar_height - [lindex $pad(L) 1]}]
    foreach row $rows {
        for {set i 0} {$i < $positions} {incr i} {
            if {$i == 0 || $i == $last} {
                set name dummy_${row}_$i
            } else {
                set name [dict get $row_devices($row) [lindex $kinds $i]]_$i
            }
            cumsize::magic::place $cell($row) $name [lindex $column_x $i] $y($row)
        }
        set bottom($row) [expr {$y($row) + $diff_bottom($row)}]
        set top($row) [expr {$y($row) + $diff_top($row)}]
    }

    # Find the n-tap strips, wells and substrate ring
    set tap(H) [expr {$y(H) + $poly_top(H) + 0.3 + 0.145}]
    set tap(L) [expr {$y(L) + $poly_bottom(L) - 0.3 - 0.145}]
    set well_top [expr {$tap(H) + 0.145 + $well_margin}]
    set well_bottom [expr {$tap(L) - 0.145 - $well_margin}]
    set half_unit [expr {$unit_width / 2.0}]
    set well_left [expr {[lindex $column_x 0] - $half_unit - $well_margin}]
    set well_right [expr {[lindex $column_x end] + $half_unit + $well_margin}]
    set ring_left [expr {$well_left - 0.25 - 0.145}]
    set ring_right [expr {$well_right + 0.25 + 0.145}]
    set ring_bottom [expr {$well_bottom - 0.25 - 0.145}]
    set ring_top [expr {$well_top + 0.25 + 0.145}]

    # Let the ports reach past the ring's implant, which is the outline of the GDS
    set edge 0.3
    set edge_bottom [expr {$ring_bottom - $edge}]
    set edge_top [expr {$ring_top + $edge}]

    # Draw each well with its n-tap strips, and a p-tap column in each gap
    set gaps {}
    foreach well $wells {
        lassign $well kind first final
        set x1 [expr {[lindex $column_x $first] - $half_unit}]
        set x2 [expr {[lindex $column_x $final] + $half_unit}]
        rect nwell [expr {$x1 - $well_margin}] $well_bottom [expr {$x2 + $well_margin}] $well_top
        tap_strip $x1 $x2 $tap(H)
        tap_strip $x1 $x2 $tap(L)
        if {$final < $last} {
            set gap [expr {($x2 + [lindex $column_x [expr {$final + 1}]] - $half_unit) / 2.0}]
            lappend gaps $gap
            tap_column $gap $ring_bottom $ring_top
        }
    }
    cumsize::magic::tap_ring p $ring_left $ring_bottom $ring_right $ring_top

    # Lay the met2 straps over each row, out over the dummies' met3 lines and vias
    set stripe_half 0.6
    set column_left [expr {min([lindex $columns(H) 0], [lindex $columns(L) 0]) - 0.13}]
    set column_right [expr {max([lindex $columns(H) 1], [lindex $columns(L) 1]) + 0.13}]
    set strap_left [expr {[lindex $column_x 0] + min(-$stripe_half, $column_left - 0.1)}]
    set strap_right [expr {[lindex $column_x end] + max($stripe_half, $column_right + 0.1)}]
    foreach row $rows {
        set k 0
        foreach net $row_straps($row) {
            if {$row eq "H"} {
                set y1 [expr {$bottom($row) + 0.05 + $k * ($strap($row) + $strap_gap)}]
            } else {
                set y1 [expr {$top($row) - 0.05 - $k * ($strap($row) + $strap_gap) - $strap($row)}]
            }
            set y2 [expr {$y1 + $strap($row)}]
            set strap_y($row,$net) [list $y1 $y2]
            rect metal2 $strap_left $y1 $strap_right $y2
            incr k
        }
    }

    # Wire each unit's source and drain to its straps, and the source on to the n-taps
    foreach row $rows {
        lassign $columns($row) left_column right_column
        for {set i 1} {$i < $last} {incr i} {
            set x0 [lindex $column_x $i]
            set nets [dict get $row_nets($row) [lindex $kinds $i]]
            if {$source_side($i) eq "left"} {
                set terminals [list source [expr {$x0 + $left_column}] drain [expr {$x0 + $right_column}]]
            } else {
                set terminals [list source [expr {$x0 + $right_column}] drain [expr {$x0 + $left_column}]]
            }
            foreach {terminal x} $terminals {
                rect metal1 [expr {$x - 0.13}] $bottom($row) [expr {$x + 0.13}] $top($row)
                lassign $strap_y($row,[dict get $nets $terminal]) y1 y2
                rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
            }
            set x [dict get $terminals source]
            if {$row eq "H"} {
                rect metal1 [expr {$x - 0.13}] $top($row) [expr {$x + 0.13}] $tap($row)
            } else {
                rect metal1 [expr {$x - 0.13}] $tap($row) [expr {$x + 0.13}] $bottom($row)
            }
        }
    }

    # Tie each dummy pair's gates, sources and drains to its well's n-taps and VR straps
    foreach i [list 0 $last] {
        set x0 [lindex $column_x $i]
        rect metal1 [expr {$x0 + $column_left}] $tap(L) [expr {$x0 + $column_right}] $tap(H)
        foreach row $rows {
            lassign $strap_y($row,VR) y1 y2
            rect via1 [expr {$x0 + $column_left}] [expr {$y1 + 0.05}] [expr {$x0 + $column_right}] [expr {$y2 - 0.05}]
        }
    }

    # Join the gate pads of each row in one met1 bar
    # The bars stop short of the dummies, whose gates are on VR.
    set bar(H) [list 0.15 [expr {0.15 + $bar_height}]]
    set bar(L) [list [expr {-0.15 - $bar_height}] -0.15]
    foreach row $rows {
        set x1 [expr {[lindex $column_x 1] + [lindex $pad($row) 0]}]
        set x2 [expr {[lindex $column_x end-1] + [lindex $pad($row) 2]}]
        rect metal1 $x1 [lindex $bar($row) 0] $x2 [lindex $bar($row) 1]
    }

    # Drop each gate bar onto its drain strap in every well gap
    # Feeding the bar at every gap keeps the gate wiring alike for the A and B units.
    foreach gap $gaps {
        foreach row $rows {
            set middle [expr {([lindex $bar($row) 0] + [lindex $bar($row) 1]) / 2.0}]
            rect via1 [expr {$gap - 0.13}] [expr {$middle - 0.13}] [expr {$gap + 0.13}] [expr {$middle + 0.13}]
            lassign $strap_y($row,$row_gate($row)) y1 y2
            if {$row eq "H"} {
                rect metal2 [expr {$gap - 0.18}] [expr {$middle - 0.18}] [expr {$gap + 0.18}] $y2
            } else {
                rect metal2 [expr {$gap - 0.18}] $y1 [expr {$gap + 0.18}] [expr {$middle + 0.18}]
            }
        }
    }

    # Choose the met3 lines, VR and SNS over the dummies and the others over four gaps
    # No line crosses a unit, so every unit sees the same metal above it.
    set count [llength $gaps]
    set chosen [lmap k {0 1 2 3} {lindex $gaps [expr {round($k * ($count - 1) / 3.0)}]}]
    set lines [list VR [lindex $column_x 0] top SNS [lindex $column_x end] top]
    foreach net {VGH VO1 N3 VGL} x $chosen {
        lappend lines $net $x bottom
    }

    # Run each line from its straps to the cell edge
    foreach {net x side} $lines {
        set x1 [expr {$x - $stripe_half}]
        set x2 [expr {$x + $stripe_half}]
        set reach {}
        foreach row $rows {
            if {![info exists strap_y($row,$net)]} continue
            lassign $strap_y($row,$net) y1 y2
            rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
            lappend reach $y1 $y2
        }
        if {$side eq "top"} {
            set line($net) [list $x1 [tcl::mathfunc::min {*}$reach] $x2 $edge_top]
        } else {
            set line($net) [list $x1 $edge_bottom $x2 [tcl::mathfunc::max {*}$reach]]
        }
        rect metal3 {*}$line($net)
        puts "ldo_cgpair: $net on met3 at x = [format %.2f $x] um, out of the $side"
    }

    # Bring GND up to met2 along both sides of the ring
    set gnd {}
    foreach x [list $ring_left $ring_right] side {-1 1} {
        set outer [expr {$x + $side * $edge}]
        set inner [expr {$x - $side * 0.17}]
        lappend gnd [list $inner [expr {$ring_bottom + 0.4}] $outer [expr {$ring_top - 0.4}]]
        rect metal2 {*}[lindex $gnd end]
        rect via1 [expr {$x - 0.13}] [expr {$ring_bottom + 0.5}] [expr {$x + 0.13}] [expr {$ring_top - 0.5}]
    }

    # Label the pins
    set index 1
    foreach net {GND N3 SNS VGH VGL VO1 VR} {
        if {$net eq "GND"} {
            foreach rectangle $gnd {
                cumsize::magic::pin GND metal2 {*}$rectangle $index
            }
        } else {
            cumsize::magic::pin $net metal3 {*}$line($net) $index
        }
        incr index
    }

    # Check and write
    cumsize::magic::finish ldo_cgpair $output
}

cumsize::magic::main $root ldo ldo_cgpair draw
