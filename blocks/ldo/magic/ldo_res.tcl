# Reference and damping resistors of the LDO

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root lib schematic.tcl]
source [file join $root lib magic.tcl]
interp alias {} rect {} ::cumsize::magic::rect
interp alias {} extent {} ::cumsize::magic::extent

# Round a length to the 0.01 um that a generator can draw symmetrically
proc on_grid {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

# Return the resistor length in um that Magic extracts from one device cell
# The cell is extracted on its own, so the top cell is loaded again afterwards.
proc extracted_length {cell top} {
    load $cell -silent
    extract all
    load $top -silent

    set channel [open $cell.ext r]
    set text [read $channel]
    close $channel
    set offset 0
    set length ""
    foreach line [split $text \n] {
        if {[regexp {^parameters (\S+) .*\ml=l\+(-?\d+)} $line -> device delta]} {
            set extra($device) $delta
        } elseif {[regexp {^device \S+ (\S+) .*\ml=(\d+)} $line -> device value]} {
            if {$length ne ""} {
                error "cell $cell holds more than one device"
            }
            if {[info exists extra($device)]} {set offset $extra($device)}
            set length [expr {$value + $offset}]
        }
    }
    if {$length eq ""} {
        error "cell $cell gave no device on extraction"
    }
    return [magic::i2u $length]
}

# Return the head contacts of a resistor cell, lowest first
proc heads {cell} {
    return [lsort -real -index 1 [cumsize::magic::shapes $cell xpolycontact]]
}

# Put mcon and met1 over a snake head, which the generator leaves on li
proc head_contact {x y1 y2} {
    rect viali [expr {$x - 0.095}] [expr {$y1 + 0.085}] [expr {$x + 0.095}] [expr {$y2 - 0.085}]
    rect metal1 [expr {$x - 0.125}] [expr {$y1 + 0.025}] [expr {$x + 0.125}] [expr {$y2 - 0.025}]
}

# Drop a head's met1 to met2
# A second mcon array over a straight head's own would break the mcon rules, so only via1 is added.
proc head_via {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] [expr {$y1 + 0.1}] [expr {$x + 0.16}] [expr {$y2 - 0.1}]
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.13}] [expr {$x + 0.13}] [expr {$y2 - 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
}

proc draw {schematic output} {
    # Read the sizes
    set reference_length [cumsize::schematic::size $schematic RREF L]
    set damping_length [cumsize::schematic::size $schematic RD L]
    foreach name {RREF RD} {
        set model($name) [cumsize::schematic::property $schematic $name model]
        if {![regexp {^res_xhigh_po_[0-9]p[0-9]+$} $model($name)]} {
            error "$schematic: instance $name model '$model($name)' is not an xhigh_po resistor"
        }
        set multiplier [cumsize::schematic::count $schematic $name mult]
        if {$multiplier != 1} {
            error "$schematic: instance $name has mult = $multiplier, but the script draws one body"
        }
    }
    if {$model(RREF) ne $model(RD)} {
        error "$schematic: RREF is $model(RREF) but RD is $model(RD), and the row needs one width"
    }
    puts "ldo_res: RREF $model(RREF) L = $reference_length um, RD $model(RD) L = $damping_length um"

    cumsize::magic::start ldo_res $output
    set device(RREF) sky130_fd_pr__$model(RREF)
    set device(RD) sky130_fd_pr__$model(RD)

    # Generate RD and a two-finger probe of RREF to learn the geometry
    set damping [cumsize::magic::device $device(RD) l $damping_length guard 0]
    set damping_heads [heads $damping]
    lassign [lindex $damping_heads 0] head_left head_bottom head_right head_top
    set head_height [expr {$head_top - $head_bottom}]
    set half_width [expr {($head_right - $head_left) / 2.0}]
    lassign [extent $damping_heads] - damping_bottom - damping_top
    set damping_height [expr {$damping_top - $damping_bottom}]

    set probe_length [on_grid [expr {$reference_length / 2.0}]]
    set probe [cumsize::magic::device $device(RREF) l $probe_length nx 2 snake 1 guard 0]
    set probe_heads [heads $probe]
    set pitch [expr {([lindex $probe_heads 1 0] - [lindex $probe_heads 0 0])}]
    lassign [extent [concat $probe_heads [cumsize::magic::shapes $probe xpolyres]]] - probe_bottom - probe_top
    set overhang [expr {$probe_top - $probe_bottom - $probe_length}]

    # Fold RREF into the even finger count that gives the smallest cell
    # Each dummy carries a head above the snake's top bend, so it stands one head taller.
    set margin 0.8
    set best_area 1e12
    for {set fingers 2} {$fingers <= 40} {incr fingers 2} {
        set height [expr {max($damping_height, $reference_length / $fingers + $overhang + $head_height)}]
        set width [expr {($fingers + 2) * $pitch + 2 * $half_width}]
        set area [expr {($height + 2 * $margin) * ($width + 2 * $margin)}]
        if {$area < $best_area} {
            set best_area $area
            set folds $fingers
        }
    }

    # Set the finger length so that the extracted L equals the schematic's
    # Magic adds a fixed length for the heads and bends, so one trial extraction finds it.
    set trial_length [on_grid [expr {$reference_length / $folds}]]
    set trial [cumsize::magic::device $device(RREF) l $trial_length nx $folds snake 1 guard 0]
    set trial_extracted [extracted_length $trial ldo_res]
    set finger_length [on_grid [expr {$trial_length + ($reference_length - $trial_extracted) / $folds}]]
    set reference [cumsize::magic::device $device(RREF) l $finger_length nx $folds snake 1 guard 0]
    set reference_extracted [extracted_length $reference ldo_res]
    set damping_extracted [extracted_length $damping ldo_res]
    puts "ldo_res: RREF in $folds fingers of l = $finger_length um, extracted L = [format %.3f $reference_extracted] um"
    puts "ldo_res: RD straight, extracted L = [format %.3f $damping_extracted] um"
    if {abs($reference_extracted - $reference_length) > 0.005 * $folds + 1e-6} {
        error "RREF extracts as L = $reference_extracted um against $reference_length um in the schematic"
    }
    if {abs($damping_extracted - $damping_length) > 0.01 + 1e-6} {
        error "RD extracts as L = $damping_extracted um against $damping_length um in the schematic"
    }

    # Measure the snake
    set reference_heads [lsort -real -index 0 [heads $reference]]
    lassign [extent [cumsize::magic::shapes $reference xpolyres]] - body_bottom - body_top
    lassign [lindex $reference_heads 0] - snake_bottom - snake_head_top
    set first_x [expr {([lindex $reference_heads 0 0] + [lindex $reference_heads 0 2]) / 2.0}]
    set last_x [expr {([lindex $reference_heads 1 0] + [lindex $reference_heads 1 2]) / 2.0}]
    if {abs([lindex $reference_heads 1 1] - $snake_bottom) > 1e-6} {
        error "the snake of $folds fingers does not end with both heads at the bottom"
    }
    set body_height [expr {$body_top - $snake_head_top}]

    # Generate a dummy whose body spans the snake's fingers
    set dummy_length [on_grid $body_height]
    set dummy [cumsize::magic::device $device(RREF) l $dummy_length guard 0]
    lassign [extent [cumsize::magic::shapes $dummy xpolyres]] - dummy_body_bottom - dummy_body_top
    set dummy_length [on_grid [expr {$dummy_length + $body_height - ($dummy_body_top - $dummy_body_bottom)}]]
    set dummy [cumsize::magic::device $device(RREF) l $dummy_length guard 0]
    set dummy_heads [heads $dummy]
    lassign [extent $dummy_heads] - dummy_bottom - dummy_top
    puts "ldo_res: dummies of l = $dummy_length um at both ends of RREF, pitch [format %.3f $pitch] um"

    # Place the row with every bottom head at y = 0
    set x(dummy_left) [expr {$first_x - $pitch}]
    set x(dummy_right) [expr {$last_x + $pitch}]
    set x(RD) [expr {$last_x + 2 * $pitch}]
    cumsize::magic::place $reference RREF 0 [expr {-$snake_bottom}]
    cumsize::magic::place $dummy DUMMY_left $x(dummy_left) [expr {-$dummy_bottom}]
    cumsize::magic::place $dummy DUMMY_right $x(dummy_right) [expr {-$dummy_bottom}]
    cumsize::magic::place $damping RD $x(RD) [expr {-$damping_bottom}]
    set dummy_height [expr {$dummy_top - $dummy_bottom}]
    set snake_head [expr {$snake_head_top - $snake_bottom}]
    set top [expr {max($dummy_height, $damping_height)}]

    # Place the p-tap ring on GND
    set clearance [expr {0.48 + 0.145 + 0.02}]
    set ring_left [expr {$x(dummy_left) - $half_width - $clearance}]
    set ring_right [expr {$x(RD) + $half_width + $clearance}]
    set ring_bottom [expr {-$clearance}]
    set ring_top [expr {$top + $clearance}]
    cumsize::magic::tap_ring p $ring_left $ring_bottom $ring_right $ring_top
    set edge 0.3

    # Tie the dummies and the GND end of RREF to the ring
    head_contact $first_x 0 $snake_head
    rect metal1 [expr {$first_x - 0.125}] $ring_bottom [expr {$first_x + 0.125}] 0.1
    foreach side {dummy_left dummy_right} {
        rect metal1 [expr {$x($side) - 0.125}] $ring_bottom [expr {$x($side) + 0.125}] 0.1
        rect metal1 [expr {$x($side) - 0.125}] [expr {$dummy_height - 0.1}] [expr {$x($side) + 0.125}] $ring_top
    }

    # Bring NR, VIN and ND out on met2
    head_contact $last_x 0 $snake_head
    head_via $last_x 0 $snake_head
    rect metal2 [expr {$last_x - 0.2}] [expr {$ring_bottom - $edge}] [expr {$last_x + 0.2}] [expr {$snake_head - 0.1}]
    head_via $x(RD) 0 $snake_head
    rect metal2 [expr {$x(RD) - 0.2}] [expr {$ring_bottom - $edge}] [expr {$x(RD) + 0.2}] [expr {$snake_head - 0.1}]
    set damping_top_head [expr {$damping_height - $head_height}]
    head_via $x(RD) $damping_top_head $damping_height
    rect metal2 [expr {$x(RD) - 0.2}] [expr {$damping_top_head + 0.1}] [expr {$x(RD) + 0.2}] [expr {$ring_top + $edge}]

    # Strap GND on met2 along the left side of the ring
    set strap_bottom [expr {$ring_bottom + 0.5}]
    set strap_top [expr {$ring_top - 0.5}]
    rect metal2 [expr {$ring_left - $edge}] $strap_bottom [expr {$ring_left + 0.2}] $strap_top
    rect via1 [expr {$ring_left - 0.13}] $strap_bottom [expr {$ring_left + 0.13}] $strap_top

    # Label the pins
    cumsize::magic::pin GND metal2 [expr {$ring_left - $edge}] $strap_bottom [expr {$ring_left + 0.2}] $strap_top 1
    cumsize::magic::pin ND metal2 [expr {$x(RD) - 0.2}] $ring_top [expr {$x(RD) + 0.2}] [expr {$ring_top + $edge}] 2
    cumsize::magic::pin NR metal2 [expr {$last_x - 0.2}] [expr {$ring_bottom - $edge}] [expr {$last_x + 0.2}] $ring_bottom 3
    cumsize::magic::pin VIN metal2 [expr {$x(RD) - 0.2}] [expr {$ring_bottom - $edge}] [expr {$x(RD) + 0.2}] $ring_bottom 4

    # Check and write
    cumsize::magic::finish ldo_res $output
}

cumsize::magic::main $root ldo ldo_res draw
