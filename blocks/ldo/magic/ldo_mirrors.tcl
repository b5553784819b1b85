# Current mirrors of the LDO

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root lib schematic.tcl]
source [file join $root lib magic.tcl]
interp alias {} rect {} ::cumsize::magic::rect
interp alias {} extent {} ::cumsize::magic::extent

# Measure a one-finger device: diffusion, contact columns and gate pad
proc measure {cell diffusion contact} {
    set diff [extent [cumsize::magic::shapes $cell $diffusion]]
    lassign $diff - diff_bottom - diff_top
    set columns [lsort -real [lmap r [cumsize::magic::shapes $cell $contact] {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}]]
    if {[llength $columns] != 2} {
        error "device $cell has [llength $columns] contact columns, not 2"
    }
    set pads {}
    set wires {}
    foreach r [cumsize::magic::shapes $cell metal1] {
        lassign $r x1 y1 x2 y2
        if {$y1 >= $diff_top - 1e-6 || $y2 <= $diff_bottom + 1e-6} {
            lappend pads $r
        } else {
            lappend wires $r
        }
    }
    lassign [extent $wires] - column_bottom - column_top
    set well [cumsize::magic::shapes $cell nwell]
    if {[llength $well] > 0} {
        set well [extent $well]
    }
    return [dict create diff $diff columns $columns pad [extent $pads] \
                column [list $column_bottom $column_top] well $well]
}

# Return the unit order of an array as one list per row
#   An odd device puts one unit in a centre slot, or else in one half of the
#   nearest free pair of mirrored slots, whose other half goes to the next odd
#   device.  The other units fill mirrored pairs outwards, row after row.
#   With centre set, the first device is given a row with a centre slot.
proc arrange {devices counts rows centre} {
    set total [tcl::mathop::+ {*}$counts]
    set columns [expr {($total + $rows - 1) / $rows}]
    if {$centre && [lindex $counts 0] % 2 == 1 && $columns % 2 == 0} {
        incr columns
    }
    set middle [expr {$columns / 2}]

    # list the centre slots and the mirrored pairs
    set centres {}
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        if {$columns % 2 == 1} {
            lappend centres [list $row $middle]
            for {set k 1} {$k <= $middle} {incr k} {
                lappend pairs [list $row [expr {$middle - $k}] [expr {$middle + $k}]]
            }
        } else {
            for {set k 0} {$k < $middle} {incr k} {
                lappend pairs [list $row [expr {$middle - 1 - $k}] [expr {$middle + $k}]]
            }
        }
        lappend order [lrepeat $columns ""]
    }

    # fill the slots in priority order
    set open ""
    foreach device $devices count $counts {
        if {$count % 2 == 1} {
            if {[llength $centres] > 0} {
                lassign [lindex $centres 0] row column
                set centres [lrange $centres 1 end]
                lset order $row $column $device
            } elseif {$open ne ""} {
                lassign $open row column
                lset order $row $column $device
                set open ""
            } else {
                lassign [lindex $pairs 0] row left right
                set pairs [lrange $pairs 1 end]
                lset order $row $left $device
                set open [list $row $right]
            }
        }
        for {set i 0} {$i < $count / 2} {incr i} {
            lassign [lindex $pairs 0] row left right
            set pairs [lrange $pairs 1 end]
            lset order $row $left $device
            lset order $row $right $device
        }
    }
    return $order
}

# Draw a straight tap strip whose contact centre line runs from x1 y1 to x2 y2
proc tap_line {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set tap nsd
        set contact nsc
    } else {
        set tap psd
        set contact psc
    }
    rect $tap [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect metal1 [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
    if {$y1 == $y2} {
        set inset [expr {min(0.4, ($x2 - $x1) / 2.0)}]
        set x1 [expr {$x1 + $inset}]
        set x2 [expr {$x2 - $inset}]
    } else {
        set inset [expr {min(0.4, ($y2 - $y1) / 2.0)}]
        set y1 [expr {$y1 + $inset}]
        set y2 [expr {$y2 - $inset}]
    }
    rect $contact [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# Put a via1 of the given height on a met1 column at x, centred on y
#   The met1 under it is widened to the via and runs on past both ends.
proc via_at {x y height} {
    set half [expr {$height / 2.0}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - $half - 0.03}] [expr {$x + 0.13}] [expr {$y + $half + 0.03}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}

proc draw {schematic output} {
    # Name the drain and source of every device
    set nets {
        MRN1 {VBN GND} MRN2 {VBP NR} MBR {NT GND} MBH {VGH GND} MBL {VGL GND}
        MBG {VG GND} MS3 {ST GND} MSN {SN GND}
        M3 {N3 GND} M4 {VO1 GND} M12 {VG GND}
        MRP1 {VBN VIN} MRP2 {VBP VIN} MCB1 {VBC VIN} MPS {VG VIN}
    }

    # Group the devices into arrays, reference devices first
    #   sides names where each row sits against the drain channel
    set groups {
        bias {
            type nfet diffusion ndiff contact ndiffc rows 2 centre 1 body GND
            sides {above below} reference {MRN1 MRN2} copies {MBR MBH MBL MS3 MBG MSN}
        }
        stage {
            type nfet diffusion ndiff contact ndiffc rows 1 centre 0 body GND
            sides {below} reference {M3 M4} copies {M12}
        }
        source {
            type pfet diffusion pdiff contact pdiffc rows 1 centre 0 body VIN
            sides {above} reference {MRP2 MRP1} copies {MCB1 MPS}
        }
    }

    # Read the sizes and check that each array has one unit size
    foreach {group spec} $groups {
        set devices [concat [dict get $spec reference] [dict get $spec copies]]
        set first [lindex $devices 0]
        foreach device $devices {
            set width [cumsize::schematic::size $schematic $device W]
            set length [cumsize::schematic::size $schematic $device L]
            set fingers [cumsize::schematic::count $schematic $device nf]
            set multiplier [cumsize::schematic::count $schematic $device mult]
            set units($device) [expr {$fingers * $multiplier}]
            set finger($device) [expr {double($width) / $fingers}]
            set gate_length($device) $length
            puts "ldo_mirrors: $device W = $width um, L = $length um, nf = $fingers, mult = $multiplier"
            if {abs($finger($device) - $finger($first)) > 1e-6 * $finger($first)} {
                error "$schematic: instance $device finger width W/nf = [format %.4f $finger($device)] um differs from $first's [format %.4f $finger($first)] um in the $group array"
            }
            if {abs($length - $gate_length($first)) > 1e-6 * $gate_length($first)} {
                error "$schematic: instance $device L = $length um differs from $first's L = $gate_length($first) um in the $group array"
            }
        }
        dict set groups $group width $finger($first)
        dict set groups $group length $gate_length($first)

        # Order the copies from the largest, which then take the inner slots
        set copies [lsort -command [list apply {{units a b} {
            expr {[dict get $units $b] - [dict get $units $a]}
        }} [array get units]] [dict get $spec copies]]
        set devices [concat [dict get $spec reference] $copies]
        set counts [lmap device $devices {set units($device)}]
        dict set groups $group order [arrange $devices $counts [dict get $spec rows] [dict get $spec centre]]
    }

    cumsize::magic::start ldo_mirrors $output

    # Generate each array's unit with its gate pad above and below
    foreach {group spec} $groups {
        foreach side {upper lower} topc {1 0} botc {0 1} {
            set cell [cumsize::magic::device sky130_fd_pr__[dict get $spec type]_01v8 \
                          w [dict get $spec width] l [dict get $spec length] nf 1 guard 0 topc $topc botc $botc]
            dict set groups $group $side $cell
            dict set groups $group $side,shape [measure $cell [dict get $spec diffusion] [dict get $spec contact]]
        }
        set shape [dict get $groups $group upper,shape]
        lassign [dict get $shape diff] diff_left - diff_right -
        lassign [dict get $shape columns] column_left column_right
        dict set groups $group half [expr {max($diff_right, $column_right + 0.13)}]
        dict set groups $group pitch [expr {$diff_right - $diff_left + 0.27}]
        dict set groups $group column [expr {($column_right - $column_left) / 2.0}]
        puts "ldo_mirrors: $group units W = [format %.3f [dict get $spec width]] um, L = [dict get $spec length] um, pitch [format %.3f [dict get $groups $group pitch]] um"
    }

    # Lay out the drain channel, one met2 track a level
    #   Nets of the left arrays share levels with those of the bias array.  The
    #   pMOS nets lie above VG and the nMOS stage's below it, so that their
    #   columns never meet, and VG runs between quiet bias nets.  The signal
    #   nets leave on the left, and the bias nets on the right.
    set levels {{VBP} {VBN} {VBC ST} {VG} {VGH} {N3 VGL} {NT} {VO1 SN}}
    set port_side {
        VBP right VBN right NT right VGH right VGL right ST right SN right
        VBC left VG left N3 left VO1 left
    }
    set track 0.32
    set track_pitch 0.52
    set clearance 0.25
    set level_y {}
    for {set k 0} {$k < [llength $levels]} {incr k} {
        lappend level_y [expr {-$k * $track_pitch}]
    }
    set channel_top [expr {[lindex $level_y 0] + $track / 2.0 + $clearance}]
    set channel_bottom [expr {[lindex $level_y end] - $track / 2.0 - $clearance}]
    foreach level $levels y $level_y {
        foreach net $level {set track_y($net) $y}
    }

    # Place the left arrays flush right at x = 0, the bias array beyond the joins
    #   An n-tap strip stands at each end of the pMOS row, inside its n-well.
    set spacing 0.3
    foreach group {source stage} {
        set columns [llength [lindex [dict get $groups $group order] 0]]
        set positions [expr {$columns + 2}]
        dict set groups $group x0 [expr {-[dict get $groups $group half] - ($positions - 1) * [dict get $groups $group pitch]}]
    }
    set tap_gap 0.4
    set well_margin 0.3
    set well_taps_right [expr {$tap_gap + 0.145}]
    set well_right [expr {$well_taps_right + 0.145 + $well_margin}]
    set join_x [expr {$well_taps_right + 0.17 + $spacing + 0.15}]
    set bias_join_x [expr {$join_x + 0.3 + $spacing}]
    set bias_half [dict get $groups bias half]
    dict set groups bias x0 [expr {max($bias_join_x + 0.15 + $spacing + $bias_half, $well_right + 0.4 + $bias_half)}]

    # Place every unit and note its drain, source and gate pad
    set units_drawn {}
    set dummies {}
    foreach {group spec} $groups {
        set pitch [dict get $spec pitch]
        set x0 [dict get $spec x0]
        set column [dict get $spec column]
        set row 0
        foreach row_order [dict get $spec order] side [dict get $spec sides] {
            # Face the gate pads away from the channel, and the dummies' towards it, clear of the gate bar
            if {$side eq "above"} {
                set active upper
                set dummy lower
            } else {
                set active lower
                set dummy upper
            }
            set active_shape [dict get $spec $active,shape]
            lassign [dict get $active_shape diff] - diff_bottom - diff_top
            if {$side eq "above"} {
                set y [expr {$channel_top - $diff_bottom}]
            } else {
                set y [expr {$channel_bottom - $diff_top}]
            }
            set dummy_shape [dict get $spec $dummy,shape]
            set dummy_y [expr {$y + $diff_bottom - [lindex [dict get $dummy_shape diff] 1]}]

            # Put the drains on the left above the channel and on the right below it
            if {$side eq "above"} {
                set drain_offset [expr {-$column}]
            } else {
                set drain_offset $column
            }
            set names [concat dummy $row_order dummy]
            set text {}
            for {set i 0} {$i < [llength $names]} {incr i} {
                set device [lindex $names $i]
                set x [expr {$x0 + $i * $pitch}]
                if {$device eq ""} {
                    lappend text -
                    continue
                }
                lappend text $device
                if {$device eq "dummy"} {
                    set instance D${group}_${row}_$i
                    cumsize::magic::place [dict get $spec $dummy] $instance $x $dummy_y
                    lappend dummies [dict create group $group x $x y $dummy_y shape $dummy_shape side $side row $row]
                } else {
                    set instance ${device}_${row}_$i
                    cumsize::magic::place [dict get $spec $active] $instance $x $y
                    lassign [dict get $nets $device] drain source
                    lappend units_drawn [dict create group $group device $device x $x y $y shape $active_shape side $side \
                        row $row drain $drain source $source drain_x [expr {$x + $drain_offset}] source_x [expr {$x - $drain_offset}]]
                }
            }
            puts "ldo_mirrors: $group row $row ($side the channel): [join $text { }]"
            dict set groups $group row$row [dict create y $y shape $active_shape side $side]
            incr row
        }
    }

    # Find each row's extent, gate pads and contact columns
    foreach {group spec} $groups {
        for {set row 0} {$row < [dict get $spec rows]} {incr row} {
            set left 1e9
            set right -1e9
            set pad_left 1e9
            set pad_right -1e9
            foreach unit [concat $units_drawn $dummies] {
                if {[dict get $unit group] ne $group || [dict get $unit row] != $row} continue
                set x [dict get $unit x]
                lassign [dict get $unit shape diff] x1 - x2 -
                set left [expr {min($left, $x + $x1)}]
                set right [expr {max($right, $x + $x2)}]
                if {[dict exists $unit device]} {
                    lassign [dict get $unit shape pad] x1 - x2 -
                    set pad_left [expr {min($pad_left, $x + $x1)}]
                    set pad_right [expr {max($pad_right, $x + $x2)}]
                }
            }
            set info [dict get $groups $group row$row]
            set y [dict get $info y]
            lassign [dict get $info shape diff] - diff_bottom - diff_top
            lassign [dict get $info shape pad] - pad_bottom - pad_top
            lassign [dict get $info shape column] column_bottom column_top
            dict set info left $left
            dict set info right $right
            dict set info bottom [expr {min($y + $diff_bottom, $y + $pad_bottom)}]
            dict set info top [expr {max($y + $diff_top, $y + $pad_top)}]
            dict set info diff [list [expr {$y + $diff_bottom}] [expr {$y + $diff_top}]]
            dict set info bar [list $pad_left [expr {$y + $pad_bottom}] $pad_right [expr {$y + $pad_top}]]
            dict set info column [list [expr {$y + $column_bottom}] [expr {$y + $column_top}]]
            dict set groups $group row$row $info
        }
    }

    # Size the n-well over the pMOS row and its taps
    set source_row [dict get $groups source row0]
    lassign [dict get $source_row bar] - source_bar_bottom - source_bar_top
    lassign [dict get $source_row diff] source_diff_bottom source_diff_top
    set well_taps [list $well_taps_right]
    if {$source_diff_top - $source_diff_bottom - 0.6 < 0.8} {
        set well_taps {}
        puts "ldo_mirrors: pMOS units too short for an n-tap strip at the right end, so the n-well is tied on the left only"
    }
    lappend well_taps [expr {[dict get $source_row left] - $tap_gap - 0.145}]
    set well_taps_left [lindex $well_taps end]
    set well_left [expr {$well_taps_left - 0.145 - $well_margin}]
    set well_bottom [expr {$source_diff_bottom - 0.18}]
    set well_top [expr {$source_diff_top + 0.18}]
    foreach unit [concat $units_drawn $dummies] {
        if {[dict get $unit group] ne "source" || [dict get $unit shape well] eq ""} continue
        lassign [dict get $unit shape well] - y1 - y2
        set well_bottom [expr {min($well_bottom, [dict get $unit y] + $y1)}]
        set well_top [expr {max($well_top, [dict get $unit y] + $y2)}]
    }

    # Size the p-tap ring around everything
    set bias_above [dict get $groups bias row0]
    set bias_below [dict get $groups bias row1]
    set stage_row [dict get $groups stage row0]
    set ring_gap 0.4
    set ring_left [expr {min($well_left - $well_margin - 0.145, [dict get $stage_row left] - $ring_gap - 0.17)}]
    set ring_right [expr {[dict get $bias_above right] + $ring_gap + 0.17}]
    set ring_bottom [expr {min([dict get $bias_below bottom], [dict get $stage_row bottom]) - $ring_gap - 0.17}]
    set ring_top [expr {max($well_top + $well_margin + 0.145, max([dict get $bias_above top], [dict get $source_row top]) + $ring_gap + 0.17)}]

    # Run the ports 0.1 um past the ring, to the edge of the p+ implant that Magic grows around it
    set edge_left [expr {$ring_left - 0.27}]
    set edge_right [expr {$ring_right + 0.27}]

    # Join each row's gates on met1 and run them to the joins beside the arrays
    foreach group {bias bias source stage} row {0 1 0 0} target [list $bias_join_x $bias_join_x $join_x $join_x] {
        lassign [dict get $groups $group row$row bar] x1 y1 x2 y2
        rect metal1 [expr {min($x1, $target - 0.15)}] $y1 [expr {max($x2, $target + 0.15)}] $y2
    }
    lassign [dict get $bias_below bar] - bias_bar_bottom - -
    lassign [dict get $bias_above bar] - - - bias_bar_top
    rect metal1 [expr {$bias_join_x - 0.15}] $bias_bar_bottom [expr {$bias_join_x + 0.15}] $bias_bar_top
    rect metal1 [expr {$join_x - 0.15}] [expr {$track_y(VBP) - $track / 2.0}] [expr {$join_x + 0.15}] $source_bar_top
    lassign [dict get $stage_row bar] - stage_bar_bottom - -
    rect metal1 [expr {$join_x - 0.15}] $stage_bar_bottom [expr {$join_x + 0.15}] [expr {$track_y(N3) + $track / 2.0}]

    # Collect the via places on each track
    set via_x [dict create VBN [list $bias_join_x] VBP [list $join_x] N3 [list $join_x]]
    foreach unit $units_drawn {
        dict lappend via_x [dict get $unit drain] [dict get $unit drain_x]
    }

    # Run each drain down or up its met1 column to its track
    set via_height [expr {$track - 0.06}]
    foreach unit $units_drawn {
        set net [dict get $unit drain]
        set x [dict get $unit drain_x]
        set info [dict get $groups [dict get $unit group] row[dict get $unit row]]
        lassign [dict get $info column] column_bottom column_top
        if {[dict get $unit side] eq "above"} {
            rect metal1 [expr {$x - 0.13}] [expr {$track_y($net) - $track / 2.0}] [expr {$x + 0.13}] $column_top
        } else {
            rect metal1 [expr {$x - 0.13}] $column_bottom [expr {$x + 0.13}] [expr {$track_y($net) + $track / 2.0}]
        }
        via_at $x $track_y($net) $via_height
    }

    # Bridge columns of one net that meet on its track from both sides
    #   Two such columns, or their vias, would otherwise stand closer than the spacing rules allow.
    foreach upper $units_drawn {
        if {[dict get $upper side] ne "above"} continue
        foreach lower $units_drawn {
            if {[dict get $lower side] ne "below" || [dict get $lower drain] ne [dict get $upper drain]} continue
            set x1 [dict get $upper drain_x]
            set x2 [dict get $lower drain_x]
            if {abs($x1 - $x2) < 0.26 + 0.14 + 1e-6} {
                set y [set track_y([dict get $upper drain])]
                rect metal1 [expr {min($x1, $x2) - 0.13}] [expr {$y - $track / 2.0}] [expr {max($x1, $x2) + 0.13}] [expr {$y + $track / 2.0}]
                rect via1 [expr {min($x1, $x2) - 0.13}] [expr {$y - $via_height / 2.0}] [expr {max($x1, $x2) + 0.13}] [expr {$y + $via_height / 2.0}]
            }
        }
    }
    via_at $bias_join_x $track_y(VBN) $via_height
    via_at $join_x $track_y(VBP) $via_height
    via_at $join_x $track_y(N3) $via_height

    # Draw the track segments out to their edge
    foreach level $levels {
        set spans {}
        foreach net $level {
            set xs [lsort -real [dict get $via_x $net]]
            set x1 [expr {[lindex $xs 0] - 0.2}]
            set x2 [expr {[lindex $xs end] + 0.2}]
            if {[dict get $port_side $net] eq "left"} {
                set x1 $edge_left
            } else {
                set x2 $edge_right
            }
            rect metal2 $x1 [expr {$track_y($net) - $track / 2.0}] $x2 [expr {$track_y($net) + $track / 2.0}]
            set span($net) [list $x1 $x2]
            lappend spans [list $x1 $x2 $net]
        }
        set spans [lsort -real -index 0 $spans]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            lassign [lindex $spans [expr {$i - 1}]] - previous_right previous
            lassign [lindex $spans $i] next_left - next
            if {$next_left - $previous_right < 0.3} {
                error "tracks $previous and $next overlap on one level; the arrays need another track plan"
            }
        }
    }

    # Strap the sources on met2 over each row
    #   The reference row holds two straps, GND towards its gates and NR towards the channel.
    foreach {group row nets_on_row} {bias 0 {GND NR} bias 1 GND stage 0 GND source 0 VIN} {
        set info [dict get $groups $group row$row]
        lassign [dict get $info column] column_bottom column_top
        set height [expr {$column_top - $column_bottom - 0.1}]
        if {[llength $nets_on_row] == 1} {
            set strap_height [expr {min(1.0, $height)}]
            set middle [expr {($column_bottom + $column_top) / 2.0}]
            set strap_y($group,$row,$nets_on_row) [list [expr {$middle - $strap_height / 2.0}] [expr {$middle + $strap_height / 2.0}]]
        } else {
            set strap_height [expr {($height - $spacing) / 2.0}]
            if {$strap_height < 0.36} {
                error "$schematic: the $group units are too narrow for two source straps"
            }
            set low [list [expr {$column_bottom + 0.05}] [expr {$column_bottom + 0.05 + $strap_height}]]
            set high [list [expr {$column_top - 0.05 - $strap_height}] [expr {$column_top - 0.05}]]
            if {[dict get $info side] eq "above"} {
                set strap_y($group,$row,GND) $high
                set strap_y($group,$row,NR) $low
            } else {
                set strap_y($group,$row,GND) $low
                set strap_y($group,$row,NR) $high
            }
        }
    }
    foreach unit $units_drawn {
        set key [dict get $unit group],[dict get $unit row],[dict get $unit source]
        lassign $strap_y($key) y1 y2
        via_at [dict get $unit source_x] [expr {($y1 + $y2) / 2.0}] [expr {$y2 - $y1 - 0.1}]
        dict lappend strap_x $key [dict get $unit source_x]
    }

    # Tie each dummy's gate, source and drain together and to its row's strap
    foreach unit $dummies {
        set group [dict get $unit group]
        set row [dict get $unit row]
        set x [dict get $unit x]
        set y [dict get $unit y]
        set column [dict get $groups $group column]
        lassign [dict get $unit shape pad] - pad_bottom - pad_top
        lassign [dict get $unit shape column] column_bottom column_top
        rect metal1 [expr {$x - $column - 0.13}] [expr {$y + min($pad_bottom, $column_bottom)}] \
                    [expr {$x + $column + 0.13}] [expr {$y + max($pad_top, $column_top)}]
        set key $group,$row,[dict get $groups $group body]
        lassign $strap_y($key) y1 y2
        via_at [expr {$x + $column}] [expr {($y1 + $y2) / 2.0}] [expr {$y2 - $y1 - 0.1}]
        dict lappend strap_x $key [expr {$x + $column}]
    }

    # Run the straps out to the ring and to their ports
    foreach {key x_end} [list bias,0,GND $edge_right bias,0,NR $edge_right bias,1,GND $edge_right \
                             stage,0,GND $edge_left source,0,VIN $edge_left] {
        if {$key eq "source,0,VIN"} {
            dict lappend strap_x $key {*}$well_taps
        }
        set xs [lsort -real [dict get $strap_x $key]]
        lassign $strap_y($key) y1 y2
        set x1 [expr {min([lindex $xs 0] - 0.2, $x_end)}]
        set x2 [expr {max([lindex $xs end] + 0.2, $x_end)}]
        rect metal2 $x1 $y1 $x2 $y2
        set strap_span($key) [list $x1 $y1 $x2 $y2]
    }
    foreach key {bias,0,GND bias,1,GND} {
        lassign $strap_y($key) y1 y2
        via_at $ring_right [expr {($y1 + $y2) / 2.0}] [expr {$y2 - $y1 - 0.1}]
    }
    lassign $strap_y(stage,0,GND) y1 y2
    via_at $ring_left [expr {($y1 + $y2) / 2.0}] [expr {$y2 - $y1 - 0.1}]
    lassign $strap_y(source,0,VIN) y1 y2
    foreach x $well_taps {
        via_at $x [expr {($y1 + $y2) / 2.0}] [expr {$y2 - $y1 - 0.1}]
    }

    # Draw the n-well with its taps, and the p-tap ring
    #   The right strip stops short of the gate bar, which passes over it to the join.
    rect nwell $well_left $well_bottom $well_right $well_top
    tap_line n $well_taps_left [expr {$well_bottom + 0.5}] $well_taps_left [expr {$well_top - 0.5}]
    if {[llength $well_taps] == 2} {
        tap_line n $well_taps_right [expr {$source_diff_bottom + 0.3}] $well_taps_right [expr {$source_diff_top - 0.3}]
    }
    cumsize::magic::tap_ring p $ring_left $ring_bottom $ring_right $ring_top
    puts "ldo_mirrors: n-well [format %.2f [expr {$well_right - $well_left}]] um x [format %.2f [expr {$well_top - $well_bottom}]] um, p-tap ring [format %.2f [expr {$ring_right - $ring_left}]] um x [format %.2f [expr {$ring_top - $ring_bottom}]] um"

    # Label the pins at the cell edges
    set ports {GND N3 NR NT SN ST VBC VBN VBP VG VGH VGL VIN VO1}
    set pin_length 0.6
    foreach net $ports {
        set index [expr {[lsearch $ports $net] + 1}]
        if {[info exists span($net)]} {
            set y1 [expr {$track_y($net) - $track / 2.0}]
            set y2 [expr {$track_y($net) + $track / 2.0}]
            set side [dict get $port_side $net]
        } else {
            set key [dict get {GND bias,1,GND NR bias,0,NR VIN source,0,VIN} $net]
            lassign $strap_span($key) - y1 - y2
            set side [expr {$net eq "VIN" ? "left" : "right"}]
        }
        if {$side eq "left"} {
            cumsize::magic::pin $net metal2 $edge_left $y1 [expr {$edge_left + $pin_length}] $y2 $index
        } else {
            cumsize::magic::pin $net metal2 [expr {$edge_right - $pin_length}] $y1 $edge_right $y2 $index
        }
        puts "ldo_mirrors: pin $net on met2 at the $side edge, y [format %.2f $y1] to [format %.2f $y2] um"
    }

    # Check and write
    cumsize::magic::finish ldo_mirrors $output
}

cumsize::magic::main $root ldo ldo_mirrors draw
