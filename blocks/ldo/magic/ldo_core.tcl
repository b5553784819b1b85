# Core of the LDO

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root lib schematic.tcl]
source [file join $root lib magic.tcl]
interp alias {} rect {} ::cumsize::magic::rect
interp alias {} extent {} ::cumsize::magic::extent

# Read a generated device's rectangles by layer, in um
proc layers {cell} {
    writeall force $cell
    set path [file join [pwd] $cell.mag]
    if {![file readable $path]} {
        error "cell $cell was not written to $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Magic leaves out the magscale line when every coordinate is even, and then counts in 10 nm.
    set scale 0.01
    set current ""
    set result [dict create]
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> current]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $current [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                                              [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $result
}

# Generate a device and measure it about the centre of its diffusion
#   columns are the contact centres, pads the gate pads' metal above and below
proc transistor {kind width length fingers args} {
    set cell [cumsize::magic::device sky130_fd_pr__${kind}_01v8 w $width l $length nf $fingers guard 0 {*}$args]
    set all [layers $cell]
    set diff [extent [dict get $all [string index $kind 0]diff]]
    lassign $diff x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set shift [list $cx $cy $cx $cy]
    set columns [lsort -real [lmap r [dict get $all [string index $kind 0]diffc] {
        expr {([lindex $r 0] + [lindex $r 2]) / 2.0 - $cx}
    }]]
    set top {}
    set bottom {}
    foreach r [dict get $all polycont] {
        lassign $r px1 py1 px2 py2
        set pad [list [expr {$px1 - 0.06 - $cx}] [expr {$py1 - 0.03 - $cy}] \
                      [expr {$px2 + 0.06 - $cx}] [expr {$py2 + 0.03 - $cy}]]
        if {$py1 > $cy} {lappend top $pad} else {lappend bottom $pad}
    }
    set poly [lmap a [extent [dict get $all poly]] b $shift {expr {$a - $b}}]
    return [dict create cell $cell offset [list $cx $cy] \
        half [expr {($x2 - $x1) / 2.0}] height [expr {($y2 - $y1) / 2.0}] \
        columns $columns top [lsort -real -index 0 $top] bottom [lsort -real -index 0 $bottom] poly $poly]
}

# Place a device with the centre of its diffusion at x y
proc put {device name x y} {
    lassign [dict get $device offset] cx cy
    cumsize::magic::place [dict get $device cell] $name [expr {$x - $cx}] [expr {$y - $cy}]
}

# Return the box that covers a device's gate pads on one side, at x y
proc pads {device side x y} {
    set list [dict get $device $side]
    if {[llength $list] == 0} {
        error "device [dict get $device cell] has no gate pads on the $side"
    }
    lassign [extent $list] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Paint a via1 with its metal pads at x y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Paint a via2 with its metal pads at x y
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Paint a vertical run on a layer, width w, centred on x
proc vertical {layer x y1 y2 {w 0.38}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Paint a horizontal run on a layer, width w, centred on y
proc horizontal {layer x1 x2 y {w 0.32}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# Widen a contact column and drop via1 over one band of the diffusion
proc column {x y half band} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
    lassign $band y1 y2
    rect via1 [expr {$x - 0.13}] [expr {$y + $y1 + 0.05}] [expr {$x + 0.13}] [expr {$y + $y2 - 0.05}]
}

# Return the upper and lower strap bands of a diffusion, from its centre
proc bands {half} {
    set gap 0.3
    return [list [list $gap [expr {$half - 0.05}]] [list [expr {-$half + 0.05}] -$gap]]
}

# Tie a dummy's gate pads, source and drain together on metal1
proc tie {device x y} {
    set y1 [expr {$y - [dict get $device height]}]
    set y2 [expr {$y + [dict get $device height]}]
    foreach side {top bottom} {
        if {[llength [dict get $device $side]] > 0} {
            lassign [pads $device $side $x $y] - py1 - py2
            set y1 [expr {min($y1, $py1)}]
            set y2 [expr {max($y2, $py2)}]
        }
    }
    set columns [dict get $device columns]
    set x1 [expr {$x + [lindex $columns 0] - 0.115}]
    set x2 [expr {$x + [lindex $columns end] + 0.115}]
    rect metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Return the unit order of a row, ABBA repeated
proc row_order {units} {
    set order {}
    for {set i 0} {$i < $units} {incr i} {
        lappend order [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}]
    }
    return $order
}

proc draw {schematic output} {
    # Read the sizes
    foreach device {M01 M02 M03 M04 MR M5 M6 M7 MS1 MS2 MS4 MCB2 MCN} {
        set W($device) [cumsize::schematic::size $schematic $device W]
        set L($device) [cumsize::schematic::size $schematic $device L]
        set NF($device) [cumsize::schematic::count $schematic $device nf]
        set FW($device) [expr {double($W($device)) / $NF($device)}]
        puts "ldo_core: $device W = $W($device) um, L = $L($device) um, nf = $NF($device)"
    }
    foreach {a b} {M01 M02 M03 M04 MS2 MS4} {
        if {$W($a) != $W($b) || $L($a) != $L($b) || $NF($a) != $NF($b)} {
            error "$schematic: $a and $b must have the same W, L and nf, because they are drawn as a pair"
        }
    }
    if {$NF(M03) < 2} {
        error "$schematic: M03 has nf = 1, but the mirror needs two fingers of each device to interleave"
    }
    foreach device {M01 M5 M6 MS1 MS2 MCB2} {
        if {$NF($device) != 1} {
            error "$schematic: $device has nf = $NF($device), but it is drawn as one finger"
        }
    }
    if {abs($FW(M6) - $FW(M7)) > 1e-6 || $L(M6) != $L(M7)} {
        error "$schematic: M7 fingers ($FW(M7) um, L = $L(M7) um) must copy M6 ($FW(M6) um, L = $L(M6) um)"
    }
    # Each half finger holds a strap with via1 of 0.26 um outside a 0.6 um gap.
    foreach device {M03 MR M6 MCN} {
        if {$FW($device) < 1.42 - 1e-9} {
            error "$schematic: $device finger width W/nf = $FW($device) um is under the 1.42 um that its two straps need"
        }
    }

    cumsize::magic::start ldo_core $output

    # Generate the devices
    set pair [expr {2 * $NF(M03)}]
    set unit [transistor pfet $FW(M03) $L(M03) 1]
    set mirror [transistor pfet $FW(M03) $L(M03) $pair]
    set output_device [transistor pfet $FW(MR) $L(MR) $NF(MR)]
    set m6 [transistor pfet $FW(M6) $L(M6) 1]
    set m7 [transistor pfet $FW(M7) $L(M7) $NF(M7)]
    set ms2 [transistor pfet $FW(MS2) $L(MS2) 1 topc 0 botc 1]
    set ms4 [transistor pfet $FW(MS4) $L(MS4) 1 topc 1 botc 0]
    set input_top [transistor nfet $FW(M01) $L(M01) 1 topc 1 botc 0]
    set input_bottom [transistor nfet $FW(M01) $L(M01) 1 topc 0 botc 1]
    set m5 [transistor nfet $FW(M5) $L(M5) 1 topc 0 botc 1]
    set ms1 [transistor nfet $FW(MS1) $L(MS1) 1 topc 1 botc 0]
    set mcb2 [transistor nfet $FW(MCB2) $L(MCB2) 1 topc 0 botc 1]
    set mcn [transistor nfet $FW(MCN) $L(MCN) $NF(MCN) topc 0 botc 1]

    # Space the well rows: the mirror and MR on top, the start-up pair and M6/M7 below
    set gap 0.35
    set h_unit [dict get $unit half]
    set h_mirror [dict get $mirror half]
    set h_output [dict get $output_device half]
    set h_start [dict get $ms2 half]
    set h_m6 [dict get $m6 half]
    set h_m7 [dict get $m7 half]
    set x_m6 [expr {2 * $h_start + 0.6 + $h_m6}]
    set x_m7 [expr {$x_m6 + $h_m6 + $gap + $h_m7}]
    set lower_width [expr {$x_m7 + $h_m7}]
    set upper_width [expr {2 * $h_unit + 3 * $gap + 2 * $h_mirror + 2 * $h_unit + 2 * $h_output + 0.7}]

    # Align the upper row to the left, so that its trunks come down beside the input stack
    set x_dl $h_unit
    set x_mirror [expr {$x_dl + $h_unit + $gap + $h_mirror}]
    set x_dr [expr {$x_mirror + $h_mirror + $gap + $h_unit}]
    set x_output [expr {$x_dr + $h_unit + $gap + $h_output}]
    set mirror_columns [lmap c [dict get $mirror columns] {expr {$x_mirror + $c}}]
    set output_columns [lmap c [dict get $output_device columns] {expr {$x_output + $c}}]
    set x_n03 [lindex $mirror_columns end-3]
    set x_vrg [lindex $mirror_columns end-1]
    set x_vr [lindex $output_columns 0]

    # Stack the input pair with a dummy above and below
    set h_input [dict get $input_top half]
    set x_input $h_input
    set input_columns [lmap c [dict get $input_top columns] {expr {$x_input + $c}}]
    set input_left [lindex $input_columns 0]
    set input_right [lindex $input_columns end]
    set h_y [dict get $input_top height]
    set pad_up [lindex [pads $input_top top 0 0] 3]
    set p1 [expr {$h_y + 0.39}]
    set p2 [expr {$p1 + $pad_up + 0.1 + 0.35 + $h_y}]
    set y_input 0.0
    set y_m02 [expr {$y_input + $p1}]
    set y_m01 [expr {$y_input - $p1}]
    set y_dummy_top [expr {$y_input + $p2}]
    set y_dummy_bottom [expr {$y_input - $p2}]

    # Put the slew diode beside the stack, and MS1 and M5 above it clear of the stack's stubs
    set h_mcb2 [dict get $mcb2 half]
    set h_ms1 [dict get $ms1 half]
    set h_m5 [dict get $m5 half]
    set h_mcn [dict get $mcn half]
    set x_mcb2 [expr {2 * $h_input + 0.6 + $h_mcb2}]
    set stubs [expr {max($x_n03, $x_vrg, $x_vr, $input_right) + 0.19}]
    set x_ms1 [expr {max($stubs + 0.5, $x_mcb2 - $h_mcb2) + $h_ms1}]
    set x_m5 [expr {$x_ms1 + max(2.0, $h_ms1 + $h_m5 + 0.42)}]
    set substrate_width [expr {max($x_mcb2 + $h_mcb2, $x_m5 + $h_m5) + 0.6 + 2 * $h_mcn}]
    set width [expr {max($lower_width, $upper_width, $substrate_width)}]
    puts "ldo_core: device area [format %.2f $width] um wide, rows of [format %.2f $upper_width], [format %.2f $lower_width] and [format %.2f $substrate_width] um"

    # Align MCN's gate pads with the diode's
    set y_mcb2 $y_dummy_bottom
    set x_mcn [expr {$width - $h_mcn}]
    set diode_pads [pads $mcb2 bottom $x_mcb2 $y_mcb2]
    set y_mcn [expr {[lindex $diode_pads 1] - [lindex [pads $mcn bottom 0 0] 1]}]
    set top_mcb2 [expr {$y_mcb2 + [lindex [dict get $mcb2 poly] 3]}]
    set y_ms1 [expr {$top_mcb2 + 0.25 - [lindex [dict get $ms1 poly] 1]}]
    set y_m5 [expr {$top_mcb2 + 0.25 - [lindex [dict get $m5 poly] 1]}]

    # Stack the rows in the well above the substrate row
    set substrate_top [expr {max($y_dummy_top + $pad_up, $y_ms1 + [lindex [pads $ms1 top 0 0] 3] + 0.1, \
        $y_m5 + [lindex [dict get $m5 poly] 3], $y_mcn + [lindex [dict get $mcn poly] 3])}]
    set ring_bottom [expr {$substrate_top + 0.17 + 0.4}]
    set start_pitch [expr {[lindex [dict get $ms2 poly] 1] * -1 + [lindex [dict get $ms4 poly] 3] + 0.25}]
    set lower_low [expr {min([lindex [pads $m6 bottom 0 0] 1] - 0.17, [lindex [dict get $ms4 poly] 1] - $start_pitch / 2.0)}]
    set lower_high [expr {max([lindex [pads $m6 top 0 0] 3] + 0.17, [lindex [dict get $ms2 poly] 3] + $start_pitch / 2.0)}]
    set upper_low [expr {min([lindex [pads $mirror bottom 0 0] 1], [lindex [pads $output_device bottom 0 0] 1]) - 0.17}]
    set upper_high [expr {max([lindex [pads $mirror top 0 0] 3], [lindex [pads $output_device top 0 0] 3]) + 0.17}]
    set y_lower [expr {$ring_bottom + 0.17 + 0.35 - $lower_low}]
    set y_ms2 [expr {$y_lower + $start_pitch / 2.0}]
    set y_ms4 [expr {$y_lower - $start_pitch / 2.0}]
    set y_upper [expr {$y_lower + $lower_high + 0.35 - $upper_low}]
    set ring_top [expr {$y_upper + $upper_high + 0.4 + 0.17}]

    # Size the rings
    set ring_left -0.9
    set ring_right [expr {$width + 0.9}]
    set outer_left [expr {$ring_left - 0.9}]
    set outer_right [expr {$ring_right + 0.9}]
    set outer_top [expr {$ring_top + 0.9}]
    set substrate_bottom [expr {[lindex $diode_pads 1] - 0.15}]
    set outer_bottom [expr {$substrate_bottom - 0.17 - 0.45}]

    # Run the ports out to the edge of the ring's p+ implant, which is the edge of the written cell
    set edge_left [expr {$outer_left - 0.27}]
    set edge_right [expr {$outer_right + 0.27}]
    set edge_top [expr {$outer_top + 0.27}]
    set edge_bottom [expr {$outer_bottom - 0.27}]

    # Place the devices
    put $unit DL $x_dl $y_upper
    put $mirror M03_M04 $x_mirror $y_upper
    put $unit DR $x_dr $y_upper
    put $output_device MR $x_output $y_upper
    put $ms2 MS2 $h_start $y_ms2
    put $ms4 MS4 $h_start $y_ms4
    put $m6 M6 $x_m6 $y_lower
    put $m7 M7 $x_m7 $y_lower
    put $input_top DN_top $x_input $y_dummy_top
    put $input_top M02 $x_input $y_m02
    put $input_bottom M01 $x_input $y_m01
    put $input_bottom DN_bottom $x_input $y_dummy_bottom
    put $mcb2 MCB2 $x_mcb2 $y_mcb2
    put $ms1 MS1 $x_ms1 $y_ms1
    put $m5 M5 $x_m5 $y_m5
    put $mcn MCN $x_mcn $y_mcn

    # Draw the rings
    rect nwell [expr {$ring_left - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$ring_right + 0.5}] [expr {$ring_top + 0.5}]
    cumsize::magic::tap_ring n $ring_left $ring_bottom $ring_right $ring_top
    cumsize::magic::tap_ring p $outer_left $outer_bottom $outer_right $outer_top

    # Interleave the mirror as A BB AA BB A, with each drain shared by two fingers of one device
    set order [row_order $pair]
    puts "ldo_core: mirror fingers [join $order {}] (A = M03, B = M04), dummy at each end"
    lassign [bands [dict get $mirror height]] upper_band lower_band
    set half [dict get $mirror height]
    set top_bar [pads $mirror top $x_mirror $y_upper]
    set bottom_bar [pads $mirror bottom $x_mirror $y_upper]
    set bar_left [expr {[lindex $mirror_columns 0] - 0.13}]
    set bar_right [expr {[lindex $mirror_columns end] + 0.13}]
    rect metal1 $bar_left [lindex $top_bar 1] $bar_right [expr {[lindex $top_bar 3] + 0.17}]
    rect metal1 $bar_left [expr {[lindex $bottom_bar 1] - 0.17}] $bar_right [lindex $bottom_bar 3]
    set index 0
    foreach x $mirror_columns {
        if {$index % 2 == 1} {
            column $x $y_upper $half $upper_band
        } else {
            # A drain column serves fingers index-1 and index
            set owner [lindex $order [expr {$index == 0 ? 0 : $index - 1}]]
            if {$owner eq "A"} {
                rect metal1 [expr {$x - 0.13}] [expr {[lindex $bottom_bar 1]}] [expr {$x + 0.13}] [lindex $top_bar 3]
            } else {
                column $x $y_upper $half $lower_band
            }
        }
        incr index
    }

    # Strap MR: sources up, drains down, gate pads joined at the right end
    set half_output [dict get $output_device height]
    lassign [bands $half_output] output_upper output_lower
    set index 0
    foreach x $output_columns {
        column $x $y_upper $half_output [expr {$index % 2 == 0 ? $output_upper : $output_lower}]
        incr index
    }
    set output_top [pads $output_device top $x_output $y_upper]
    set output_bottom [pads $output_device bottom $x_output $y_upper]
    set joint [expr {[lindex $output_columns end] + 0.35}]
    rect metal1 [lindex $output_top 0] [lindex $output_top 1] [expr {$joint + 0.3}] [expr {[lindex $output_top 3] + 0.17}]
    rect metal1 [lindex $output_bottom 0] [expr {[lindex $output_bottom 1] - 0.17}] [expr {$joint + 0.3}] [lindex $output_bottom 3]
    rect metal1 $joint [expr {[lindex $output_bottom 1] - 0.17}] [expr {$joint + 0.3}] [expr {[lindex $output_top 3] + 0.17}]

    # Tie the mirror's dummies to VIN
    foreach x [list $x_dl $x_dr] {
        tie $unit $x $y_upper
        rect via1 [expr {$x - 0.13}] [expr {$y_upper + [lindex $upper_band 0] + 0.05}] [expr {$x + 0.13}] [expr {$y_upper + [lindex $upper_band 1] - 0.05}]
    }

    # Lay the upper row's straps: VIN across, VRG under the mirror, VR under MR
    set vin_y1 [expr {$y_upper + max([lindex $upper_band 0], [lindex $output_upper 0])}]
    set vin_y2 [expr {$y_upper + min([lindex $upper_band 1], [lindex $output_upper 1])}]
    rect metal2 [expr {$ring_left - 0.17}] $vin_y1 [expr {$ring_right + 0.17}] $vin_y2
    foreach x [list $ring_left $ring_right] {
        rect via1 [expr {$x - 0.13}] [expr {$vin_y1 + 0.05}] [expr {$x + 0.13}] [expr {$vin_y2 - 0.05}]
    }
    rect metal2 [expr {[lindex $mirror_columns 0] - 0.2}] [expr {$y_upper + [lindex $lower_band 0]}] \
        [expr {[lindex $mirror_columns end] + 0.2}] [expr {$y_upper + [lindex $lower_band 1]}]
    rect metal2 [expr {[lindex $output_columns 0] - 0.2}] [expr {$y_upper + [lindex $output_lower 0]}] \
        [expr {[lindex $output_columns end] + 0.2}] [expr {$y_upper + [lindex $output_lower 1]}]

    # Join the start-up pair's gate pads into one VBN bar
    set ms2_pads [pads $ms2 bottom $h_start $y_ms2]
    set ms4_pads [pads $ms4 top $h_start $y_ms4]
    rect metal1 [lindex $ms2_pads 0] [lindex $ms4_pads 1] [lindex $ms2_pads 2] [lindex $ms2_pads 3]
    set start_columns [lmap c [dict get $ms2 columns] {expr {$h_start + $c}}]
    set start_left [lindex $start_columns 0]
    set start_right [lindex $start_columns end]
    set h_start_y [dict get $ms2 height]

    # Run MS2 from the well ring and join the pair at STM
    rect metal1 $ring_left [expr {$y_ms2 - 0.13}] [expr {$start_left + 0.115}] [expr {$y_ms2 + 0.13}]
    set stm [expr {2 * $h_start + 0.05}]
    foreach y [list $y_ms2 $y_ms4] {
        rect metal1 [expr {$start_right - 0.115}] [expr {$y - $h_start_y}] [expr {$stm + 0.26}] [expr {$y + $h_start_y}]
    }
    rect metal1 $stm [expr {$y_ms4 - $h_start_y}] [expr {$stm + 0.26}] [expr {$y_ms2 + $h_start_y}]

    # Bring ST out of MS4's free end
    set x_st -0.3
    rect metal1 [expr {$x_st - 0.16}] [expr {$y_ms4 - 0.13}] [expr {$start_left + 0.115}] [expr {$y_ms4 + 0.13}]
    via1 $x_st $y_ms4

    # Strap M6 and M7: M6 is the diode, the rest copy it into VG
    set m6_columns [lmap c [dict get $m6 columns] {expr {$x_m6 + $c}}]
    set m7_columns [lmap c [dict get $m7 columns] {expr {$x_m7 + $c}}]
    set half_m6 [dict get $m6 height]
    lassign [bands $half_m6] m6_upper m6_lower
    set stage_top [pads $m7 top $x_m7 $y_lower]
    set stage_bottom [pads $m7 bottom $x_m7 $y_lower]
    set stage_left [expr {[lindex $m6_columns 0] - 0.13}]
    rect metal1 $stage_left [lindex $stage_top 1] [lindex $stage_top 2] [expr {[lindex $stage_top 3] + 0.17}]
    rect metal1 $stage_left [expr {[lindex $stage_bottom 1] - 0.17}] [lindex $stage_bottom 2] [lindex $stage_bottom 3]
    rect metal1 $stage_left [lindex $stage_bottom 1] [expr {[lindex $m6_columns 0] + 0.13}] [lindex $stage_top 3]
    column [lindex $m6_columns 1] $y_lower $half_m6 $m6_upper
    set index 0
    foreach x $m7_columns {
        column $x $y_lower $half_m6 [expr {$index % 2 == 0 ? $m6_upper : $m6_lower}]
        incr index
    }
    rect metal2 [expr {[lindex $m6_columns 1] - 0.2}] [expr {$y_lower + [lindex $m6_upper 0]}] \
        [expr {$ring_right + 0.17}] [expr {$y_lower + [lindex $m6_upper 1]}]
    rect via1 [expr {$ring_right - 0.13}] [expr {$y_lower + [lindex $m6_upper 0] + 0.05}] \
        [expr {$ring_right + 0.13}] [expr {$y_lower + [lindex $m6_upper 1] - 0.05}]
    rect metal2 [expr {[lindex $m7_columns 1] - 0.2}] [expr {$y_lower + [lindex $m6_lower 0]}] \
        [expr {[lindex $m7_columns end] + 0.2}] [expr {$y_lower + [lindex $m6_lower 1]}]

    # Tie the input dummies to the substrate ring
    foreach y [list $y_dummy_top $y_dummy_bottom] cell [list $input_top $input_bottom] {
        lassign [tie $cell $x_input $y] - y1 - y2
        rect metal1 $outer_left $y1 $input_left $y2
    }

    # Join the pair's sources at NT
    rect metal1 [expr {$input_left - 0.13}] [expr {$y_m01 - $h_y}] [expr {$input_left + 0.13}] [expr {$y_m02 + $h_y}]
    via1 $input_left $y_input
    horizontal metal2 $edge_left $input_left $y_input

    # Widen the input gate pads for their vias
    set m02_bar [pads $input_top top $x_input $y_m02]
    set m01_bar [pads $input_bottom bottom $x_input $y_m01]
    rect metal1 [lindex $m02_bar 0] [lindex $m02_bar 1] [lindex $m02_bar 2] [expr {[lindex $m02_bar 3] + 0.1}]
    rect metal1 [lindex $m01_bar 0] [expr {[lindex $m01_bar 1] - 0.1}] [lindex $m01_bar 2] [lindex $m01_bar 3]
    set y_vr_bar [expr {([lindex $m02_bar 1] + [lindex $m02_bar 3] + 0.1) / 2.0}]
    set y_vref_bar [expr {([lindex $m01_bar 1] - 0.1 + [lindex $m01_bar 3]) / 2.0}]

    # Take VREF and VR to the left edge, and VR on to MR's drains
    set x_bar_left [expr {[lindex $m02_bar 0] + 0.21}]
    set x_bar_right [expr {[lindex $m02_bar 2] - 0.21}]
    via1 $x_bar_left $y_vref_bar
    horizontal metal2 $edge_left $x_bar_left $y_vref_bar
    via1 $x_bar_left $y_vr_bar
    horizontal metal2 $edge_left $x_bar_left $y_vr_bar
    via1 $x_bar_right $y_vr_bar
    horizontal metal2 [expr {min($x_bar_right, $x_vr) - 0.19}] [expr {max($x_bar_right, $x_vr) + 0.19}] $y_vr_bar
    via2 $x_vr $y_vr_bar
    set y_vr_strap [expr {$y_upper + ([lindex $output_lower 0] + [lindex $output_lower 1]) / 2.0}]
    vertical metal3 $x_vr [expr {$y_vr_bar - 0.19}] [expr {$y_vr_strap + 0.19}]
    via2 $x_vr $y_vr_strap

    # Take N03 from M02's drain up to the mirror's gate bar
    via1 $input_right $y_m02
    horizontal metal2 [expr {min($x_n03, $input_right) - 0.19}] [expr {max($x_n03, $input_right) + 0.16}] $y_m02
    via2 $x_n03 $y_m02
    set y_mirror_bar [expr {[lindex $bottom_bar 1] - 0.17 + 0.2}]
    vertical metal3 $x_n03 [expr {$y_m02 - 0.19}] [expr {$y_mirror_bar + 0.19}]
    via2 $x_n03 $y_mirror_bar
    via1 $x_n03 $y_mirror_bar

    # Take VRG from M01's drain to the left edge, the mirror's B drains and MR's gate
    via1 $input_right $y_m01
    horizontal metal2 $edge_left [expr {max($x_vrg, $input_right) + 0.19}] $y_m01
    via2 $x_vrg $y_m01
    set y_vrg_strap [expr {$y_upper + ([lindex $lower_band 0] + [lindex $lower_band 1]) / 2.0}]
    vertical metal3 $x_vrg [expr {$y_m01 - 0.19}] [expr {$y_vrg_strap + 0.19}]
    via2 $x_vrg $y_vrg_strap
    set y_output_bar [expr {[lindex $output_bottom 1] - 0.17 + 0.2}]
    via2 $x_vrg $y_output_bar
    set x_output_gate [expr {[lindex $output_bottom 0] + 0.16}]
    horizontal metal2 $x_vrg [expr {$x_output_gate + 0.16}] $y_output_bar
    via1 $x_output_gate $y_output_bar

    # Tie the slew diode's source to the lower dummy and its drain to its gate and MCN's gate
    set mcb2_columns [lmap c [dict get $mcb2 columns] {expr {$x_mcb2 + $c}}]
    set h_mcb2_y [dict get $mcb2 height]
    rect metal1 $input_right [expr {$y_mcb2 - $h_mcb2_y}] [lindex $mcb2_columns 0] [expr {$y_mcb2 + $h_mcb2_y}]
    set mcn_pads [pads $mcn bottom $x_mcn $y_mcn]
    set vbc_low [expr {[lindex $mcn_pads 1] - 0.15}]
    rect metal1 [expr {[lindex $diode_pads 2] - 0.08}] [lindex $diode_pads 1] [expr {[lindex $mcb2_columns end] + 0.115}] [expr {$y_mcb2 + $h_mcb2_y}]
    rect metal1 [lindex $diode_pads 2] [lindex $diode_pads 1] [lindex $mcn_pads 2] [lindex $diode_pads 3]
    rect metal1 [lindex $mcn_pads 0] $vbc_low [lindex $mcn_pads 2] [lindex $mcn_pads 3]
    set y_vbc [expr {($vbc_low + [lindex $mcn_pads 3]) / 2.0}]
    set x_vbc [expr {[lindex $mcn_pads 2] - 0.2}]
    via1 $x_vbc $y_vbc
    horizontal metal2 $x_vbc $edge_right $y_vbc

    # Strap MCN: SN low, VG high
    set mcn_columns [lmap c [dict get $mcn columns] {expr {$x_mcn + $c}}]
    set half_mcn [dict get $mcn height]
    lassign [bands $half_mcn] mcn_upper mcn_lower
    set index 0
    foreach x $mcn_columns {
        column $x $y_mcn $half_mcn [expr {$index % 2 == 0 ? $mcn_lower : $mcn_upper}]
        incr index
    }
    rect metal2 [expr {[lindex $mcn_columns 0] - 0.2}] [expr {$y_mcn + [lindex $mcn_lower 0]}] $edge_right [expr {$y_mcn + [lindex $mcn_lower 1]}]
    rect metal2 [expr {[lindex $mcn_columns 1] - 0.2}] [expr {$y_mcn + [lindex $mcn_upper 0]}] $edge_right [expr {$y_mcn + [lindex $mcn_upper 1]}]

    # Join VG of MCN and M7 where both drain straps run
    set vg_left [expr {max([lindex $m7_columns 1], [lindex $mcn_columns 1])}]
    set vg_right [expr {min([lindex $m7_columns end], [lindex $mcn_columns end])}]
    if {$vg_left > $vg_right} {
        error "the drain straps of M7 and MCN do not overlap, so VG has no place to go down"
    }
    set x_vg [expr {min(max($x_m7, $vg_left), $vg_right)}]
    set y_vg_low [expr {$y_mcn + ([lindex $mcn_upper 0] + [lindex $mcn_upper 1]) / 2.0}]
    set y_vg_high [expr {$y_lower + ([lindex $m6_lower 0] + [lindex $m6_lower 1]) / 2.0}]
    via2 $x_vg $y_vg_low
    vertical metal3 $x_vg [expr {$y_vg_low - 0.19}] [expr {$y_vg_high + 0.19}]
    via2 $x_vg $y_vg_high

    # Tie the sources of M5 and MS1 down to the ring
    set m5_columns [lmap c [dict get $m5 columns] {expr {$x_m5 + $c}}]
    set ms1_columns [lmap c [dict get $ms1 columns] {expr {$x_ms1 + $c}}]
    foreach x [list [lindex $m5_columns 0] [lindex $ms1_columns 0]] y [list $y_m5 $y_ms1] {
        via1 $x $y
        vertical metal2 $x $outer_bottom $y 0.32
        via1 $x $outer_bottom
    }

    # Take N6 from M5's drain up to the gate bar of M6 and M7, and VO1 from M5's gate down to the edge
    set x_n6 [lindex $m5_columns end]
    via1 $x_n6 $y_m5
    via2 $x_n6 $y_m5
    set y_n6 [expr {[lindex $stage_bottom 1] - 0.17 + 0.2}]
    vertical metal3 $x_n6 [expr {$y_m5 - 0.19}] [expr {$y_n6 + 0.19}]
    horizontal metal3 [expr {$x_n6 - 0.19}] [expr {$x_m6 + 0.19}] $y_n6 0.38
    via2 $x_m6 $y_n6
    via1 $x_m6 $y_n6
    set m5_bar [pads $m5 bottom $x_m5 $y_m5]
    set y_vo1 [expr {([lindex $m5_bar 1] - 0.1 + [lindex $m5_bar 3]) / 2.0}]
    rect metal1 [lindex $m5_bar 0] [expr {[lindex $m5_bar 1] - 0.1}] [lindex $m5_bar 2] [lindex $m5_bar 3]
    via1 $x_m5 $y_vo1
    vertical metal2 $x_m5 $edge_bottom $y_vo1 0.32

    # Wire MS1: drain VBP down to the edge, gate ST from the line along the well
    set x_vbp [lindex $ms1_columns end]
    via1 $x_vbp $y_ms1
    vertical metal2 $x_vbp $edge_bottom $y_ms1 0.32
    set ms1_bar [pads $ms1 top $x_ms1 $y_ms1]
    set y_st_gate [expr {([lindex $ms1_bar 1] + [lindex $ms1_bar 3] + 0.1) / 2.0}]
    rect metal1 [lindex $ms1_bar 0] [lindex $ms1_bar 1] [lindex $ms1_bar 2] [expr {[lindex $ms1_bar 3] + 0.1}]
    via1 $x_ms1 $y_st_gate
    vertical metal2 $x_ms1 $y_st_gate $ring_bottom 0.32
    horizontal metal2 [expr {$x_st - 0.16}] [expr {$x_ms1 + 0.16}] $ring_bottom
    vertical metal2 $x_st $ring_bottom $y_ms4 0.32
    horizontal metal2 $edge_left $x_st $y_ms4

    # Take VBN to the left edge
    set x_vbn [expr {[lindex $ms2_pads 0] + 0.3}]
    via1 $x_vbn $y_lower
    horizontal metal2 $edge_left $x_vbn $y_lower

    # Bring VIN up to the top edge and GND down to the bottom edge
    rect metal2 [expr {$ring_left + 0.4}] [expr {$ring_top - 0.17}] [expr {$ring_right - 0.4}] [expr {$ring_top + 0.17}]
    rect via1 [expr {$ring_left + 0.5}] [expr {$ring_top - 0.13}] [expr {$ring_right - 0.5}] [expr {$ring_top + 0.13}]
    rect via2 [expr {$ring_left + 0.6}] [expr {$ring_top - 0.14}] [expr {$ring_right - 0.6}] [expr {$ring_top + 0.14}]
    rect metal3 [expr {$ring_left + 0.4}] [expr {$ring_top - 0.17}] [expr {$ring_right - 0.4}] $edge_top
    set gnd_right [expr {$input_right - 1.0}]
    rect metal2 $edge_left $edge_bottom $gnd_right [expr {$outer_bottom + 0.17}]
    rect via1 [expr {$outer_left + 0.5}] [expr {$outer_bottom - 0.13}] [expr {$gnd_right - 0.1}] [expr {$outer_bottom + 0.13}]

    # Label the pins, grouped by the block each net goes to
    set index 1
    foreach {name layer x1 y1 x2 y2} [list \
        VIN metal3 [expr {$ring_left + 0.4}] [expr {$ring_top - 0.17}] [expr {$ring_right - 0.4}] $edge_top \
        GND metal2 $edge_left $edge_bottom $gnd_right [expr {$outer_bottom + 0.17}] \
        VREF metal2 $edge_left [expr {$y_vref_bar - 0.16}] [expr {$edge_left + 0.5}] [expr {$y_vref_bar + 0.16}] \
        VRG metal2 $edge_left [expr {$y_m01 - 0.16}] [expr {$edge_left + 0.5}] [expr {$y_m01 + 0.16}] \
        NT metal2 $edge_left [expr {$y_input - 0.16}] [expr {$edge_left + 0.5}] [expr {$y_input + 0.16}] \
        VR metal2 $edge_left [expr {$y_vr_bar - 0.16}] [expr {$edge_left + 0.5}] [expr {$y_vr_bar + 0.16}] \
        ST metal2 $edge_left [expr {$y_ms4 - 0.16}] [expr {$edge_left + 0.5}] [expr {$y_ms4 + 0.16}] \
        VBN metal2 $edge_left [expr {$y_lower - 0.16}] [expr {$edge_left + 0.5}] [expr {$y_lower + 0.16}] \
        VBP metal2 [expr {$x_vbp - 0.16}] $edge_bottom [expr {$x_vbp + 0.16}] [expr {$edge_bottom + 0.5}] \
        VO1 metal2 [expr {$x_m5 - 0.16}] $edge_bottom [expr {$x_m5 + 0.16}] [expr {$edge_bottom + 0.5}] \
        VBC metal2 [expr {$edge_right - 0.5}] [expr {$y_vbc - 0.16}] $edge_right [expr {$y_vbc + 0.16}] \
        SN metal2 [expr {$edge_right - 0.5}] [expr {$y_mcn + [lindex $mcn_lower 0]}] $edge_right [expr {$y_mcn + [lindex $mcn_lower 1]}] \
        VG metal2 [expr {$edge_right - 0.5}] [expr {$y_mcn + [lindex $mcn_upper 0]}] $edge_right [expr {$y_mcn + [lindex $mcn_upper 1]}]] {
        cumsize::magic::pin $name $layer $x1 $y1 $x2 $y2 $index
        incr index
    }

    # Check and write
    cumsize::magic::finish ldo_core $output
}

cumsize::magic::main $root ldo ldo_core draw
