# Capacitor block of the LDO

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root lib schematic.tcl]
source [file join $root lib magic.tcl]
interp alias {} rect {} ::cumsize::magic::rect
interp alias {} extent {} ::cumsize::magic::extent

# Return the centre of a box
proc centre_x {box} {
    lassign $box x1 - x2 -
    return [expr {($x1 + $x2) / 2.0}]
}
proc centre_y {box} {
    lassign $box - y1 - y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Generate a column of MIM units and measure it in its own coordinates
proc column {width length units} {
    set cell [cumsize::magic::device sky130_fd_pr__cap_mim_m3_1 w $width l $length nx 1 ny $units]
    set metal3 [cumsize::magic::shapes $cell metal3]
    set metal4 [cumsize::magic::shapes $cell metal4]
    return [dict create cell $cell \
        plate [extent $metal3] \
        frame [extent [concat $metal3 $metal4]] \
        top [extent [cumsize::magic::shapes $cell mimcapcontact]]]
}

# Place a column with its met3 plate's lower left corner at x y and return its boxes
#   A flipped column is mirrored left to right, which puts its bottom-plate contact on the left.
proc put {column instance x y flipped} {
    lassign [dict get $column plate] left bottom right -
    set origin_y [expr {$y - $bottom}]
    if {$flipped} {
        set origin_x [expr {$x + $right}]
        box values [cumsize::magic::grid $origin_x] [cumsize::magic::grid $origin_y] \
                   [cumsize::magic::grid $origin_x] [cumsize::magic::grid $origin_y]
        getcell [dict get $column cell] h child 0 0
        identify $instance
    } else {
        set origin_x [expr {$x - $left}]
        cumsize::magic::place [dict get $column cell] $instance $origin_x $origin_y
    }
    set placed [dict create]
    foreach key {plate frame top} {
        lassign [dict get $column $key] x1 y1 x2 y2
        if {$flipped} {
            lassign [list [expr {$origin_x - $x2}] [expr {$origin_x - $x1}]] x1 x2
        } else {
            lassign [list [expr {$origin_x + $x1}] [expr {$origin_x + $x2}]] x1 x2
        }
        dict set placed $key [list $x1 [expr {$origin_y + $y1}] $x2 [expr {$origin_y + $y2}]]
    }
    return $placed
}

# Paint a via between two metals, inset from the overlap of both
proc via {layer x1 y1 x2 y2} {
    rect $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc draw {schematic output} {
    # Read the sizes
    set names {CM CB CR CF CD CBC CCN CD2}
    foreach name $names {
        set width($name) [cumsize::schematic::size $schematic $name W]
        set length($name) [cumsize::schematic::size $schematic $name L]
        set units($name) [cumsize::schematic::count $schematic $name MF]
        puts "ldo_caps: $name W = $width($name) um, L = $length($name) um, MF = $units($name)"
        foreach side [list $width($name) $length($name)] {
            if {$side < 2.0 || $side > 30.0} {
                error "$schematic: instance $name side $side um is outside the 2 to 30 um that the MIM generator draws"
            }
        }
    }
    if {$units(CR) % 2 != 0} {
        error "$schematic: instance CR MF = $units(CR) is odd, but CR is drawn as two equal columns"
    }

    cumsize::magic::start ldo_caps $output

    # Generate the columns
    set upper {CR CR CCN}
    set lower {CM CB CD}
    set stack {CF CBC CD2}
    foreach name $names {
        set count [expr {$name eq "CR" ? $units(CR) / 2 : $units($name)}]
        set columns($name) [column $width($name) $length($name) $count]
    }

    # Set the spacings
    set gap 1.2
    set finger 4.0
    set track 2.0
    set clear 0.6
    set ring_half 0.5
    set margin 0.5

    # Find the row heights and how far the generator's met4 bars reach past the plates
    set reach 0.0
    set lower_height 0.0
    set upper_height 0.0
    foreach name $names {
        lassign [dict get $columns($name) plate] - y1 - y2
        lassign [dict get $columns($name) frame] - f1 - f2
        set reach [expr {max($reach, $f2 - $y2, $y1 - $f1)}]
        set height($name) [expr {$y2 - $y1}]
        if {$name in $upper} {set upper_height [expr {max($upper_height, $height($name))}]}
        if {$name in $lower} {set lower_height [expr {max($lower_height, $height($name))}]}
    }
    set stack_height [expr {([llength $stack] - 1) * $gap}]
    foreach name $stack {set stack_height [expr {$stack_height + $height($name)}]}
    set lower_height [expr {max($lower_height, $stack_height)}]

    # Stack the rows from the bottom ring up
    set ring_bottom 0.0
    set vg_bottom [expr {$ring_bottom + $ring_half + $margin}]
    set vg_top [expr {$vg_bottom + $track}]
    set lower_bottom [expr {$vg_top + $clear + $reach}]
    set lower_top [expr {$lower_bottom + $lower_height}]
    set track_bottom [expr {$lower_top + $reach + $clear}]
    set track_top [expr {$track_bottom + $track}]
    set upper_bottom [expr {$track_top + $clear + $reach}]
    set upper_top [expr {$upper_bottom + $upper_height}]
    set ring_top [expr {$upper_top + $reach + $margin + $ring_half}]

    # Place the two CR columns and CCN in the upper row
    set ring_left 0.0
    set x [expr {$ring_left + $ring_half + $margin}]
    set index 0
    foreach name $upper {
        set key [expr {$name eq "CR" ? "CR$index" : $name}]
        incr index
        set at($key) [put $columns($name) X${key} $x $upper_bottom 0]
        set x [expr {[lindex [dict get $at($key) plate] 2] + $gap}]
    }
    set upper_right [expr {$x - $gap}]

    # Place the lower row, then stack CF, CBC and CD2 at its right end
    # Mirror the stack to move its bottom-plate contacts to the left, clear of the VGL and VBC lines.
    set x [expr {$ring_left + $ring_half + $margin}]
    foreach name $lower {
        set at($name) [put $columns($name) X$name $x $lower_bottom 0]
        set x [expr {[lindex [dict get $at($name) plate] 2] + $gap}]
    }
    set y $lower_top
    foreach name $stack {
        set y [expr {$y - $height($name)}]
        set at($name) [put $columns($name) X$name $x $y 1]
        set y [expr {$y - $gap}]
    }
    set stack_right $x
    foreach name $stack {
        set stack_right [expr {max($stack_right, [lindex [dict get $at($name) plate] 2])}]
    }
    puts "ldo_caps: upper row [cumsize::magic::um [expr {$upper_right - $ring_left}]] um, lower row with stack [cumsize::magic::um [expr {$stack_right - $ring_left}]] um"

    # Leave a channel right of the stack for the SNS line
    set ground_stub [expr {$stack_right + 0.8}]
    set sns_left [expr {$ground_stub + $clear}]
    set sns_right [expr {$sns_left + 1.0}]
    set ring_right [expr {max($sns_right + $clear, $upper_right + $margin) + $ring_half}]
    set outer_left [expr {$ring_left - $ring_half}]
    set outer_right [expr {$ring_right + $ring_half}]
    set outer_bottom [expr {$ring_bottom - $ring_half}]
    set outer_top [expr {$ring_top + $ring_half}]

    # Tie the substrate with a p-tap ring strapped to a met2 ring
    # Leave the met2 ring open where VG leaves, because the top level runs VG on met2 under a met3 shield.
    cumsize::magic::tap_ring p $ring_left $ring_bottom $ring_right $ring_top
    foreach side [list \
            [list $ring_left $ring_bottom $ring_right $ring_bottom] \
            [list $ring_left $ring_top $ring_right $ring_top] \
            [list $ring_left $ring_bottom $ring_left $ring_top] \
            [list $ring_right $ring_bottom $ring_right [expr {$vg_bottom - 1.0}]] \
            [list $ring_right [expr {$vg_top + 1.0}] $ring_right $ring_top]] {
        lassign $side ax ay bx by
        rect metal1 [expr {$ax - $ring_half}] [expr {$ay - $ring_half}] [expr {$bx + $ring_half}] [expr {$by + $ring_half}]
        rect metal2 [expr {$ax - $ring_half}] [expr {$ay - $ring_half}] [expr {$bx + $ring_half}] [expr {$by + $ring_half}]
        rect via1 [expr {$ax - 0.3}] [expr {$ay - 0.3}] [expr {$bx + 0.3}] [expr {$by + 0.3}]
    }

    # Bring the CR bottom plates up to the ring on met3
    foreach key {CR0 CR1} {
        lassign [dict get $at($key) plate] x1 - - y2
        set left [expr {$x1 + 0.5}]
        set right [expr {$left + $finger}]
        rect metal3 $left [expr {$y2 - 0.5}] $right [expr {$ring_top + 0.45}]
        rect via2 [expr {$left + 0.1}] [expr {$ring_top - 0.35}] [expr {$right - 0.1}] [expr {$ring_top + 0.35}]
    }

    # Run SN out of the top edge from the CCN top plates
    set sn_x [centre_x [dict get $at(CCN) top]]
    set sn_left [expr {$sn_x - $finger / 2.0}]
    set sn_right [expr {$sn_x + $finger / 2.0}]
    rect metal4 $sn_left [expr {[lindex [dict get $at(CCN) top] 3] - 1.0}] $sn_right $outer_top

    # Join the CR top plates and the CB bottom plates on a VR track to the left edge
    set vr_right $outer_left
    foreach key {CR0 CR1} {
        set cx [centre_x [dict get $at($key) top]]
        set vr_right [expr {$cx + $finger / 2.0}]
        rect metal4 [expr {$cx - $finger / 2.0}] $track_bottom $vr_right [expr {[lindex [dict get $at($key) top] 1] + 1.0}]
    }
    lassign [dict get $at(CB) plate] x1 - - y2
    set left [expr {$x1 + 0.5}]
    set right [expr {$left + $finger}]
    set vr_right [expr {max($vr_right, $right)}]
    rect metal4 $outer_left $track_bottom $vr_right $track_top
    rect metal3 $left $track_top $right [expr {$y2 - 0.5}]
    via via3 $left $track_bottom $right $track_top
    set vr_via_right $right

    # Join the SNS bottom plates on a met3 track to the right edge
    lassign [dict get $at(CCN) plate] x1 y1 x2 -
    if {$x1 < $vr_via_right + 1.2} {
        error "the SNS track under CCN would meet the VR connection of CB at x = [cumsize::magic::um $vr_via_right] um"
    }
    rect metal3 $x1 $track_bottom $x2 [expr {$y1 + 0.5}]
    rect metal3 $x1 $track_bottom $outer_right $track_top
    lassign [dict get $at(CF) plate] x1 - x2 y2
    rect metal3 $x1 [expr {$y2 - 0.5}] $x2 $track_top
    lassign [dict get $at(CD2) plate] x1 y1 x2 y2
    rect metal3 [expr {$x2 - 0.5}] $y1 $sns_right $y2
    rect metal3 $sns_left $y1 $sns_right $track_top

    # Tie the CBC bottom plate to the ring on met2 under the SNS line
    lassign [dict get $at(CBC) plate] - y1 x2 y2
    set stub_bottom [expr {$y1 + 1.0}]
    set stub_top [expr {$y2 - 1.0}]
    rect metal3 [expr {$x2 - 0.5}] $stub_bottom $ground_stub $stub_top
    rect metal2 $x2 $stub_bottom $outer_right $stub_top
    via via2 $x2 $stub_bottom $ground_stub $stub_top

    # Run VGL and VBC out of the right edge from their top plates
    foreach name {CF CBC} {
        set box [dict get $at($name) top]
        set cy [centre_y $box]
        set pin_y($name) [list [expr {$cy - $track / 2.0}] [expr {$cy + $track / 2.0}]]
        rect metal4 [expr {[lindex $box 2] - 1.0}] [lindex $pin_y($name) 0] $outer_right [lindex $pin_y($name) 1]
    }

    # Join the VG top plates of CD and CD2 on a met4 bus along the bottom
    foreach name {CD CD2} {
        set cx [centre_x [dict get $at($name) top]]
        rect metal4 [expr {$cx - $finger / 2.0}] $vg_bottom [expr {$cx + $finger / 2.0}] [expr {[lindex [dict get $at($name) top] 1] + 1.0}]
    }
    set vg_left [expr {[centre_x [dict get $at(CD) top]] - $finger / 2.0}]
    set vg_end [expr {$ring_right - $ring_half - 0.3}]
    rect metal4 $vg_left $vg_bottom [expr {$vg_end - 2.0}] $vg_top

    # Step VG down to met2 and out through the opening in the ring
    rect metal3 [expr {$vg_end - 4.0}] $vg_bottom $vg_end $vg_top
    via via3 [expr {$vg_end - 4.0}] $vg_bottom [expr {$vg_end - 2.0}] $vg_top
    rect metal2 [expr {$vg_end - 1.9}] $vg_bottom $outer_right $vg_top
    via via2 [expr {$vg_end - 1.9}] $vg_bottom $vg_end $vg_top

    # Run the lower row's other plates out of the bottom edge
    foreach {name layer net} {CM metal4 VO1 CM metal3 VOUT CB metal4 VRG CD metal3 ND} {
        if {$layer eq "metal4"} {
            set box [dict get $at($name) top]
            set cx [centre_x $box]
            set left [expr {$cx - $finger / 2.0}]
            set y2 [expr {[lindex $box 1] + 1.0}]
        } else {
            set box [dict get $at($name) plate]
            set left [expr {[lindex $box 0] + 0.5}]
            set y2 [expr {[lindex $box 1] + 0.5}]
        }
        set right [expr {$left + $finger}]
        rect $layer $left $outer_bottom $right $y2
        set bottom_pin($net) [list $layer $left $right]
    }

    # Label the pins
    set index 1
    foreach net {GND ND SN SNS VBC VG VGL VO1 VOUT VR VRG} {
        switch $net {
            GND {
                cumsize::magic::pin GND metal2 $outer_left $lower_bottom [expr {$ring_left + $ring_half}] [expr {$lower_bottom + 4.0}] $index
            }
            SN {
                cumsize::magic::pin SN metal4 $sn_left [expr {$outer_top - 1.0}] $sn_right $outer_top $index
            }
            SNS {
                cumsize::magic::pin SNS metal3 [expr {$outer_right - 1.0}] $track_bottom $outer_right $track_top $index
            }
            VBC - VGL {
                set name [expr {$net eq "VBC" ? "CBC" : "CF"}]
                lassign $pin_y($name) y1 y2
                cumsize::magic::pin $net metal4 [expr {$outer_right - 1.0}] $y1 $outer_right $y2 $index
            }
            VG {
                cumsize::magic::pin VG metal2 [expr {$outer_right - 1.0}] $vg_bottom $outer_right $vg_top $index
            }
            VR {
                cumsize::magic::pin VR metal4 $outer_left $track_bottom [expr {$outer_left + 1.0}] $track_top $index
            }
            default {
                lassign $bottom_pin($net) layer left right
                cumsize::magic::pin $net $layer $left $outer_bottom $right [expr {$outer_bottom + 1.0}] $index
            }
        }
        incr index
    }

    # Check and write
    cumsize::magic::finish ldo_caps $output
}

cumsize::magic::main $root ldo ldo_caps draw
