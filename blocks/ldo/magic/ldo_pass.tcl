# Pass-device array of the LDO

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root lib schematic.tcl]
source [file join $root lib magic.tcl]
interp alias {} rect {} ::cumsize::magic::rect

# Choose the number of rows that makes the array nearest to square
proc row_count {fingers pitch row_pitch} {
    set best 0
    set best_error 1e9
    for {set rows 1} {$rows <= $fingers} {incr rows} {
        if {$fingers % $rows != 0 || ($fingers / $rows) % 2 != 0} continue
        set width [expr {$fingers / $rows * $pitch}]
        set height [expr {$rows * $row_pitch}]
        set error [expr {abs(log($width / $height))}]
        if {$error < $best_error} {
            set best $rows
            set best_error $error
        }
    }
    if {$best == 0} {
        error "nf = $fingers cannot be split into rows of an even finger count"
    }
    return $best
}

proc draw {schematic output} {
    # Read the sizes
    set width [cumsize::schematic::size $schematic MP W]
    set length [cumsize::schematic::size $schematic MP L]
    set fingers [cumsize::schematic::count $schematic MP nf]
    set finger_width [expr {double($width) / $fingers}]
    puts "ldo_pass: MP W = $width um, L = $length um, nf = $fingers, finger width [format %.3f $finger_width] um"
    # Each half finger holds a met2 strap with a via2 region of 0.28 um.
    if {$finger_width < 1.66 - 1e-9} {
        error "$schematic: instance MP finger width W/nf = $finger_width um is under the 1.66 um that the straps with via2 need"
    }

    cumsize::magic::start ldo_pass $output

    # Generate one row device to learn the finger geometry
    set row_pitch [expr {$finger_width + 1.6}]
    set probe [cumsize::magic::device sky130_fd_pr__pfet_01v8 w $finger_width l $length nf 2 guard 0]
    set columns [lsort -real [lmap r [cumsize::magic::shapes $probe pdiffc] {lindex $r 0}]]
    set pitch [expr {[lindex $columns 1] - [lindex $columns 0]}]
    set rows [row_count $fingers $pitch $row_pitch]
    set per_row [expr {$fingers / $rows}]
    puts "ldo_pass: $rows rows of $per_row fingers, finger pitch [format %.3f $pitch] um"

    set cell [cumsize::magic::device sky130_fd_pr__pfet_01v8 w $finger_width l $length nf $per_row guard 0]
    set contacts [cumsize::magic::shapes $cell pdiffc]
    set pads [cumsize::magic::shapes $cell metal1]
    set half [expr {$finger_width / 2.0}]

    # Find the gate pad band above the diffusion, mirrored below
    set pad_top -1e9
    foreach r $pads {
        lassign $r x1 y1 x2 y2
        if {$y1 > $half} {set pad_top [expr {max($pad_top, $y2)}]}
    }
    set pad_inner [expr {$pad_top - 0.23}]

    set column_x [lsort -real [lmap r $contacts {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}]]
    set left [lindex $column_x 0]
    set right [lindex $column_x end]

    # Place the rows
    set row_y {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        lappend row_y $y
        cumsize::magic::place $cell MP_$row 0 $y
    }
    set bottom [expr {[lindex $row_y 0] - $pad_top}]
    set top [expr {[lindex $row_y end] + $pad_top}]

    # Draw gate bars and spines on met1
    set spine_left [expr {$left - 1.0}]
    set spine_right [expr {$right + 1.0}]
    foreach y $row_y {
        rect metal1 [expr {$spine_left - 0.4}] [expr {$y + $pad_inner}] [expr {$spine_right + 0.4}] [expr {$y + $pad_top}]
        rect metal1 [expr {$spine_left - 0.4}] [expr {$y - $pad_top}] [expr {$spine_right + 0.4}] [expr {$y - $pad_inner}]
    }
    rect metal1 [expr {$spine_left - 0.4}] $bottom $spine_left $top
    rect metal1 $spine_right $bottom [expr {$spine_right + 0.4}] $top

    # Strap sources up and drains down on met2
    set strap_gap 0.3
    foreach y $row_y {
        set index 0
        foreach x $column_x {
            rect metal1 [expr {$x - 0.13}] [expr {$y - $half + 0.06}] [expr {$x + 0.13}] [expr {$y + $half - 0.06}]
            if {$index % 2 == 0} {
                rect via1 [expr {$x - 0.13}] [expr {$y + $strap_gap + 0.05}] [expr {$x + 0.13}] [expr {$y + $half - 0.1}]
            } else {
                rect via1 [expr {$x - 0.13}] [expr {$y - $half + 0.1}] [expr {$x + 0.13}] [expr {$y - $strap_gap - 0.05}]
            }
            incr index
        }
        rect metal2 [expr {$left - 0.2}] [expr {$y + $strap_gap}] [expr {$right + 0.2}] [expr {$y + $half - 0.05}]
        rect metal2 [expr {$left - 0.2}] [expr {$y - $half + 0.05}] [expr {$right + 0.2}] [expr {$y - $strap_gap}]
    }

    # Lay met3 stripes across the rows, VIN and VOUT in turn
    set stripe 2.0
    set stripe_gap 0.8
    set span [expr {$right - $left + 0.4}]
    set stripes [expr {max(2, int(($span + $stripe_gap) / ($stripe + $stripe_gap)))}]
    if {$stripes % 2 == 1} {incr stripes -1}
    set stripe [expr {($span + $stripe_gap) / $stripes - $stripe_gap}]
    puts "ldo_pass: $stripes met3 stripes of [format %.3f $stripe] um, row pitch [format %.3f $row_pitch] um"

    # Place the rings around the array
    set ring_n_left [expr {$spine_left - 1.4}]
    set ring_n_right [expr {$spine_right + 1.4}]
    set ring_n_bottom [expr {$bottom - 1.2}]
    set ring_n_top [expr {$top + 1.2}]
    set ring_p_left [expr {$ring_n_left - 1.3}]
    set ring_p_right [expr {$ring_n_right + 1.3}]
    set ring_p_bottom [expr {$ring_n_bottom - 1.3}]
    set ring_p_top [expr {$ring_n_top + 1.3}]
    rect nwell [expr {$ring_n_left - 0.5}] [expr {$ring_n_bottom - 0.5}] [expr {$ring_n_right + 0.5}] [expr {$ring_n_top + 0.5}]
    cumsize::magic::tap_ring n $ring_n_left $ring_n_bottom $ring_n_right $ring_n_top
    cumsize::magic::tap_ring p $ring_p_left $ring_p_bottom $ring_p_right $ring_p_top

    set bus_top [expr {$ring_n_top + 0.4}]
    set bus_bottom [expr {$ring_n_bottom - 0.4}]
    set bus_height 2.0
    puts "ldo_pass: VIN bus top [format %.3f $bus_top] um, top row at [format %.3f [lindex $row_y end]] um, VOUT bus bottom [format %.3f $bus_bottom] um"
    for {set i 0} {$i < $stripes} {incr i} {
        set x1 [expr {$left - 0.2 + $i * ($stripe + $stripe_gap)}]
        set x2 [expr {$x1 + $stripe}]
        if {$i % 2 == 0} {
            rect metal3 $x1 [expr {$bottom + 0.2}] $x2 $bus_top
            foreach y $row_y {
                rect via2 [expr {$x1 + 0.1}] [expr {$y + $strap_gap + 0.1}] [expr {$x2 - 0.1}] [expr {$y + $half - 0.15}]
            }
        } else {
            rect metal3 $x1 $bus_bottom $x2 [expr {$top - 0.2}]
            foreach y $row_y {
                rect via2 [expr {$x1 + 0.1}] [expr {$y - $half + 0.15}] [expr {$x2 - 0.1}] [expr {$y - $strap_gap - 0.1}]
            }
        }
    }

    # Join the stripes in a VIN bus above and a VOUT bus below
    rect metal3 [expr {$ring_n_left}] $bus_top [expr {$ring_n_right}] [expr {$bus_top + $bus_height}]
    rect metal3 [expr {$ring_n_left}] [expr {$bus_bottom - $bus_height}] [expr {$ring_n_right}] $bus_bottom

    # Tie the n-tap ring to the VIN bus
    set tie_y1 [expr {$ring_n_top - 0.17}]
    set tie_y2 [expr {$ring_n_top + 0.17}]
    rect metal2 [expr {$ring_n_left + 0.4}] [expr {$tie_y1 - 0.1}] [expr {$ring_n_right - 0.4}] [expr {$bus_top + $bus_height}]
    rect via1 [expr {$ring_n_left + 0.5}] $tie_y1 [expr {$ring_n_right - 0.5}] $tie_y2
    rect via2 [expr {$ring_n_left + 0.6}] [expr {$bus_top + 0.1}] [expr {$ring_n_right - 0.6}] [expr {$bus_top + $bus_height - 0.1}]

    # Bring VG out on met2 across both rings
    set vg_y1 [expr {$bottom + 0.6}]
    set vg_y2 [expr {$vg_y1 + 0.4}]
    rect metal2 [expr {$ring_p_left - 1.5}] [expr {$vg_y1 - 0.05}] [expr {$spine_left + 0.1}] [expr {$vg_y2 + 0.05}]
    rect via1 [expr {$spine_left - 0.33}] $vg_y1 [expr {$spine_left - 0.07}] $vg_y2

    # Label the pins
    cumsize::magic::pin VIN metal3 $ring_n_left $bus_top $ring_n_right [expr {$bus_top + $bus_height}] 1
    cumsize::magic::pin VOUT metal3 $ring_n_left [expr {$bus_bottom - $bus_height}] $ring_n_right $bus_bottom 2
    cumsize::magic::pin VG metal2 [expr {$ring_p_left - 1.5}] $vg_y1 [expr {$ring_p_left - 1.0}] $vg_y2 3
    cumsize::magic::pin GND metal1 [expr {$ring_p_left - 0.17}] [expr {$ring_p_bottom + 1.0}] [expr {$ring_p_left + 0.17}] [expr {$ring_p_top - 1.0}] 4

    # Check and write
    cumsize::magic::finish ldo_pass $output
}

cumsize::magic::main $root ldo ldo_pass draw
