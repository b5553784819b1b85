# Common-gate pMOS pair of the LDO

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root lib schematic.tcl]
source [file join $root lib magic.tcl]
interp alias {} rect {} ::cumsize::magic::rect

# Return the bounding box of a list of rectangles
proc extent {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Return the unit order of one row, ABBA repeated
proc row_order {units first} {
    set other [expr {$first eq "A" ? "B" : "A"}]
    set order {}
    for {set i 0} {$i < $units} {incr i} {
        lappend order [expr {($i % 4 == 0 || $i % 4 == 3) ? $first : $other}]
    }
    return $order
}

proc draw {schematic output} {
    # Read the sizes
    foreach device {A B} {
        set width($device) [cumsize::schematic::size $schematic M$device W]
        set length($device) [cumsize::schematic::size $schematic M$device L]
        set fingers($device) [cumsize::schematic::count $schematic M$device nf]
        puts "ldo_cgpair: M$device W = $width($device) um, L = $length($device) um, nf = $fingers($device)"
    }
    if {$width(A) != $width(B) || $length(A) != $length(B) || $fingers(A) != $fingers(B)} {
        error "$schematic: MA and MB must have the same W, L and nf for a matched pair"
    }
    if {$fingers(A) % 2 != 0} {
        error "$schematic: nf = $fingers(A) is odd, but each of the two rows takes half the fingers of MA and of MB"
    }
    set gate_length $length(A)
    set finger_width [expr {double($width(A)) / $fingers(A)}]
    set units $fingers(A)
    puts "ldo_cgpair: finger width [format %.3f $finger_width] um, WL [format %.2f [expr {$width(A) * $gate_length}]] um2 per device"

    # Fit four source and drain straps over each finger
    # Each strap must hold a via2 region of 0.28 um inside a 0.1 um border.
    set strap_gap 0.25
    set strap [expr {($finger_width - 0.1 - 3 * $strap_gap) / 4.0}]
    if {$strap < 0.48 - 1e-9} {
        error "$schematic: finger width W/nf = $finger_width um is under the 2.77 um that four met2 straps with via2 need"
    }

    cumsize::magic::start ldo_cgpair $output

    # Generate one unit per row with its gate contact towards the centre
    set upper [cumsize::magic::device sky130_fd_pr__pfet_01v8 w $finger_width l $gate_length nf 1 guard 0 topc 0 botc 1]
    set lower [cumsize::magic::device sky130_fd_pr__pfet_01v8 w $finger_width l $gate_length nf 1 guard 0 topc 1 botc 0]
    lassign [extent [cumsize::magic::shapes $upper pdiff]] diff_left diff_bottom diff_right diff_top
    lassign [extent [cumsize::magic::shapes $upper poly]] - poly_bottom - -
    lassign [extent [cumsize::magic::shapes $upper polycont]] contact_left contact_bottom contact_right contact_top
    set columns [lsort -real [lmap r [cumsize::magic::shapes $upper pdiffc] {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}]]
    lassign [extent [cumsize::magic::shapes $lower pdiff]] - lower_bottom - lower_top
    lassign [extent [cumsize::magic::shapes $lower polycont]] - lower_contact_bottom - -
    set source_x [lindex $columns 0]
    set drain_x [lindex $columns end]

    # Keep the poly ends of the two rows 0.3 um apart
    set channel [expr {$diff_bottom - $poly_bottom + 0.15}]
    set pitch [expr {$diff_right - $diff_left + 0.3}]
    set upper_y [expr {$channel - $diff_bottom}]
    set lower_y [expr {-$channel - $lower_top}]
    set row_y [list $upper_y $lower_y]
    set row_bottom [list $channel [expr {$lower_y + $lower_bottom}]]
    set pad_top [expr {$upper_y + $contact_top + 0.06}]
    set pad_bottom [expr {$lower_y + $lower_contact_bottom - 0.06}]
    puts "ldo_cgpair: unit pitch [format %.3f $pitch] um, channel [format %.3f [expr {2 * $channel}]] um between rows"

    # Place the rows, a dummy at each end
    set orders [list [row_order $units A] [row_order $units B]]
    set positions [expr {$units + 2}]
    foreach row {0 1} cell [list $upper $lower] y $row_y order $orders {
        set names [concat dummy $order dummy]
        for {set i 0} {$i < $positions} {incr i} {
            set name [lindex $names $i]
            if {$name ne "dummy"} {set name M$name}
            cumsize::magic::place $cell ${name}_${row}_$i [expr {$i * $pitch}] $y
        }
        puts "ldo_cgpair: row $row [join $names { }]"
    }
    set last [expr {$positions - 1}]
    set array_left $diff_left
    set array_right [expr {$last * $pitch + $diff_right}]
    set array_bottom [lindex $row_bottom 1]
    set array_top [expr {[lindex $row_bottom 0] + $finger_width}]

    # Join the gate pads of both rows in one met1 bar along the channel
    set gate_left [expr {$pitch + $contact_left - 0.06}]
    set gate_right [expr {$units * $pitch + $contact_right + 0.06}]
    rect metal1 $gate_left $pad_bottom $gate_right $pad_top

    # Strap sources and drains on met2 over each row
    # Both rows carry the straps in the same order, so the mirror about the channel
    # that swaps A and B also maps the wiring onto itself.
    set nets {S1 D1 D2 S2}
    set strap_of [dict create A {source 0 drain 1} B {source 3 drain 2}]
    foreach row {0 1} order $orders bottom $row_bottom {
        set top [expr {$bottom + $finger_width}]
        for {set k 0} {$k < 4} {incr k} {
            set y2 [expr {$top - 0.05 - $k * ($strap + $strap_gap)}]
            set y1 [expr {$y2 - $strap}]
            set strap_y($row,$k) [list $y1 $y2]
        }
        set i 1
        foreach device $order {
            set x0 [expr {$i * $pitch}]
            foreach terminal {source drain} x [list [expr {$x0 + $source_x}] [expr {$x0 + $drain_x}]] {
                lassign $strap_y($row,[dict get $strap_of $device $terminal]) y1 y2
                rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
                rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
            }
            incr i
        }
    }

    # Place the n-tap ring inside the n-well
    set ring_left [expr {$array_left - 1.0}]
    set ring_right [expr {$array_right + 1.0}]
    set ring_bottom [expr {$array_bottom - 1.0}]
    set ring_top [expr {$array_top + 1.0}]
    rect nwell [expr {$ring_left - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$ring_right + 0.5}] [expr {$ring_top + 0.5}]
    cumsize::magic::tap_ring n $ring_left $ring_bottom $ring_right $ring_top

    # Tie each dummy's gate, source and drain to the ring
    rect metal1 $ring_left $array_bottom [expr {$drain_x + 0.13}] $array_top
    rect metal1 [expr {$last * $pitch + $source_x - 0.13}] $array_bottom $ring_right $array_top

    # Bring the straps out to met3 bars, A to the left and B to the right
    set bar 0.8
    set bar_x(D1) [expr {$ring_left - 0.7 - $bar}]
    set bar_x(S1) [expr {$ring_left - 2.1 - $bar}]
    set bar_x(D2) [expr {$ring_right + 0.7}]
    set bar_x(S2) [expr {$ring_right + 2.1}]
    set bar_bottom [expr {$ring_bottom - 0.17}]
    set bar_top [expr {$ring_top + 0.17}]
    foreach net $nets {
        set x1 $bar_x($net)
        set x2 [expr {$x1 + $bar}]
        rect metal3 $x1 $bar_bottom $x2 $bar_top
        set k [lsearch $nets $net]
        foreach row {0 1} {
            lassign $strap_y($row,$k) y1 y2
            if {$net in {S1 D1}} {
                rect metal2 $x1 $y1 $array_right $y2
            } else {
                rect metal2 $array_left $y1 $x2 $y2
            }
            rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
    }

    # Run the gate on met2 along the channel out past both sides
    # The line crosses under the bars of A and of B alike, so the gate couples equally to both.
    set gate_end [expr {$bar_x(S1) - 1.2}]
    rect metal2 $gate_end -0.2 [expr {$bar_x(S2) + $bar + 1.2}] 0.2
    rect via1 [expr {$gate_left + 0.05}] -0.13 [expr {$gate_right - 0.05}] 0.13

    # Label the pins
    set index 1
    foreach net {S1 S2 D1 D2} {
        cumsize::magic::pin $net metal3 $bar_x($net) $bar_bottom [expr {$bar_x($net) + $bar}] $bar_top $index
        incr index
    }
    cumsize::magic::pin G metal2 $gate_end -0.2 [expr {$gate_end + 0.5}] 0.2 5
    cumsize::magic::pin NW metal1 [expr {$ring_left + 1.0}] [expr {$ring_top - 0.17}] [expr {$ring_right - 1.0}] [expr {$ring_top + 0.17}] 6

    # Check and write
    cumsize::magic::finish ldo_cgpair $output
}

cumsize::magic::main $root ldo ldo_cgpair draw
