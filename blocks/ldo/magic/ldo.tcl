# Whole LDO

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root lib magic.tcl]

# Paint one rectangle, corners in um
# The box is set in um, because once cells saved at another scale are read,
# box values takes the numbers in the units of those files.
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Put a port label on a metal rectangle
proc pin {name layer x1 y1 x2 y2 index} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# Read a drawn cell's .mag file, and return its text and the um of one of its units
proc read_mag {cell} {
    set path [file join $::cells $cell $cell.mag]
    if {![file readable $path]} {
        error "cell $cell is not drawn: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    return [list $text $scale]
}

# Read the port labels of a drawn cell, in its own um
proc cell_ports {cell} {
    lassign [read_mag $cell] text scale
    set ports [dict create]
    foreach line [split $text \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> layer x1 y1 x2 y2 name]} {
            set shape [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            if {![dict exists $ports $name] || $shape ni [dict get $ports $name]} {
                dict lappend ports $name $shape
            }
        }
    }
    if {[dict size $ports] == 0} {
        error "cell $cell has no port labels in [file join $::cells $cell $cell.mag]"
    }
    return $ports
}

# Read a cell in at the origin, mirrored left to right if asked, and return its size
proc add_cell {cell name mirrored} {
    if {![file readable [file join $::cells $cell $cell.mag]]} {
        error "cell $cell is not drawn: [file join $::cells $cell $cell.mag] is missing"
    }
    addpath [file join $::cells $cell]
    box values 0 0 0 0
    getcell $cell child 0 0
    identify $name
    select cell $name
    lassign [lmap value [box values] {magic::i2u $value}] left bottom right top
    if {$mirrored} {sideways}
    select clear
    set ::placed($name) [list $cell $left $bottom $right $top 0 0 $mirrored]
    set ::ports($name) [cell_ports $cell]
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}

# Move a cell's lower left corner to x y
proc place_cell {name x y} {
    select cell $name
    move to ${x}um ${y}um
    select clear
    lassign $::placed($name) cell left bottom right top - - mirrored
    set ::placed($name) [list $cell $left $bottom $right $top $x $y $mirrored]
    puts [format "ldo: %s (%s) at %.2f %.2f, %.2f um x %.2f um%s" $name $cell $x $y \
        [expr {$right - $left}] [expr {$top - $bottom}] [expr {$mirrored ? ", mirrored" : ""}]]
}

# Map a rectangle in a placed cell's own um to the top cell
proc placed_rect {name x1 y1 x2 y2} {
    lassign $::placed($name) cell left bottom right top x y mirrored
    if {$mirrored} {
        set ax1 [expr {$x + $right - $x2}]
        set ax2 [expr {$x + $right - $x1}]
    } else {
        set ax1 [expr {$x + $x1 - $left}]
        set ax2 [expr {$x + $x2 - $left}]
    }
    return [list $ax1 [expr {$y + $y1 - $bottom}] $ax2 [expr {$y + $y2 - $bottom}]]
}

# Return the placed rectangle of a cell's port {layer x1 y1 x2 y2}
proc terminal {name net {which 0}} {
    lassign $::placed($name) cell
    if {![dict exists $::ports($name) $net]} {
        error "cell $cell has no port $net"
    }
    lassign [lindex [dict get $::ports($name) $net] $which] layer x1 y1 x2 y2
    return [list $layer {*}[placed_rect $name $x1 $y1 $x2 $y2]]
}

# Return the placed bounding box of a net's own met2 and met3 paint in a cell
#   Starts from the net's port and follows met2, met3 and the vias on them in the
#   cell's .mag file; paint reached only through met1 or the cell's devices is not
#   followed, and the layout check finds any of it that the shield then misses.
proc net_extent {name net} {
    lassign $::placed($name) cell
    lassign [read_mag $cell] text scale
    array set planes {metal2 {2} via1 {2} via2 {2 3} metal3 {3} via3 {3}}
    set items {}
    set type ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> type]} continue
        if {[info exists planes($type)] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend items [list $planes($type) [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    set found {}
    foreach port [dict get $::ports($name) $net] {
        lassign $port layer px1 py1 px2 py2
        if {$layer ni {metal2 metal3}} continue
        set plane [string index $layer end]
        for {set i 0} {$i < [llength $items]} {incr i} {
            lassign [lindex $items $i] kinds x1 y1 x2 y2
            if {$plane in $kinds && $x1 <= $px2 && $px1 <= $x2 && $y1 <= $py2 && $py1 <= $y2} {
                lappend found $i
            }
        }
    }
    if {[llength $found] == 0} {
        error "cell $cell has no met2 or met3 paint under its port $net"
    }
    set found [lsort -unique -integer $found]
    set queue $found
    while {[llength $queue] > 0} {
        set next {}
        foreach i $queue {
            lassign [lindex $items $i] kinds ax1 ay1 ax2 ay2
            for {set j 0} {$j < [llength $items]} {incr j} {
                if {$j in $found} continue
                lassign [lindex $items $j] other bx1 by1 bx2 by2
                if {$bx1 > $ax2 || $ax1 > $bx2 || $by1 > $ay2 || $ay1 > $by2} continue
                foreach plane $kinds {
                    if {$plane in $other} {
                        lappend found $j
                        lappend next $j
                        break
                    }
                }
            }
        }
        set queue $next
    }
    set rects [lmap i $found {lrange [lindex $items $i] 1 4}]
    return [placed_rect $name {*}[cumsize::magic::extent $rects]]
}

# Return the middle of a port's rectangle
proc middle {name net {which 0}} {
    lassign [terminal $name $net $which] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Draw a wire of one width between two points on one axis
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        error "wire on $layer from $x1 $y1 to $x2 $y2 is not straight"
    }
    lappend ::drawn($layer) [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
}

# Draw a via with its landing pads, long in x on the lower metal
proc via {kind x y} {
    switch -- $kind {
        via1 {set size 0.26; set lower metal1; set upper metal2; set pad_x 0.5; set pad_y 0.32; set top_x 0.32; set top_y 0.32}
        via2 {set size 0.28; set lower metal2; set upper metal3; set pad_x 0.5; set pad_y 0.32; set top_x 0.44; set top_y 0.56}
        via3 {set size 0.32; set lower metal3; set upper metal4; set pad_x 0.44; set pad_y 0.56; set top_x 0.5; set top_y 0.5}
        default {error "unknown via $kind"}
    }
    set half [expr {$size / 2.0}]
    rect $lower [expr {$x - $pad_x / 2.0}] [expr {$y - $pad_y / 2.0}] [expr {$x + $pad_x / 2.0}] [expr {$y + $pad_y / 2.0}]
    rect $upper [expr {$x - $top_x / 2.0}] [expr {$y - $top_y / 2.0}] [expr {$x + $top_x / 2.0}] [expr {$y + $top_y / 2.0}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from one metal up to another at one point
proc stack {from to x y} {
    set metals {metal1 metal2 metal3 metal4}
    for {set level [lsearch $metals $from]} {$level < [lsearch $metals $to]} {incr level} {
        via via[expr {$level + 1}] $x $y
    }
}

# Run a port's net out of its cell on met2 to a vertical met3 track
proc to_track {name net track {which 0}} {
    lassign [terminal $name $net $which] layer x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set height [expr {min($y2 - $y1, 0.32)}]
    set start [expr {$track > $x2 ? $x1 : $x2}]
    wire metal2 $start $y $track $y $height
    via via2 $track $y
    return $y
}

proc draw {output} {

    cumsize::magic::start ldo $output

    # Read the cells in and place them around the channels
    foreach {cell name mirrored} {ldo_caps caps 0 ldo_pass pass 0 ldo_res res 0 ldo_core core 1 ldo_mirrors mirrors 0 ldo_cgpair cgpair 0} {
        lassign [add_cell $cell $name $mirrored] width($name) height($name)
    }
    place_cell caps 6 10
    set caps_right [expr {6 + $width(caps)}]
    set caps_top [expr {10 + $height(caps)}]
    set column [expr {$caps_right + 15.17}]
    place_cell res [expr {$column + 1.0}] 18
    set core_y [expr {max(10 + $height(pass) + 7.73, 18 + $height(res) + 10.35)}]
    place_cell core $column $core_y
    set core_right [expr {$column + $width(core)}]
    place_cell pass [expr {max($core_right, $column + 1.0 + $width(res)) + 9.51}] 10
    set mirrors_y [expr {$core_y + $height(core) + 8.11}]
    place_cell mirrors $column $mirrors_y
    set mirrors_top [expr {$mirrors_y + $height(mirrors)}]
    set cgpair_y [expr {$mirrors_top + 11.36}]
    place_cell cgpair $column $cgpair_y
    set east [expr {max($column + $width(mirrors), [lindex $::placed(pass) 5] + $width(pass)) + 1.83}]

    # Set the outline, the channels and their tracks
    array set left_track {VR 3.5}
    foreach {net offset} {SNS 1.67 VGL 2.67 VBC 3.67 SN 4.67 VO1 5.67 N3 6.67 ND 7.67} {
        set middle_track($net) [expr {$caps_right + $offset}]
    }
    set middle_track(VIN) [expr {$column - 0.6}]
    set middle_track(VG) [expr {$column - 1.4}]
    set index 0
    foreach net {VR SN VGL VGH NT ST VBN VBP NR VRG} {
        set right_track($net) [expr {$east + $index}]
        incr index
    }
    set right [expr {$right_track(VRG) + 4.0}]
    array set bottom_track {VRG 3.5 VOUT 4.7 VO1 5.9 ND 7.1}
    foreach {net offset} {VR 1.22 SN 2.22 SNS 3.22} {
        set top_track($net) [expr {max($caps_top, $cgpair_y + $height(cgpair)) + $offset}]
    }
    set top [expr {$top_track(SNS) + 4.5}]
    foreach {net offset} {VGH 2.36 VO1 3.36 N3 4.36 VGL 5.36} {
        set gap_track($net) [expr {$mirrors_top + $offset}]
    }
    foreach {net offset} {ND -9.0 VIN -7.0 NR -5.0 VO1 -3.8 VBP -2.8} {
        set low_track($net) [expr {$core_y + $offset}]
    }
    set track_width 0.44

    # Ring the block with GND on met1
    rect metal1 0 0 $right 2
    rect metal1 0 [expr {$top - 2}] $right $top
    rect metal1 0 0 2 $top
    rect metal1 [expr {$right - 2}] 0 $right $top

    # Tie every cell's GND to the ring
    lassign [middle caps GND] x y
    wire metal2 1 $y [lindex [terminal caps GND] 1] $y 0.5
    via via1 1 $y
    lassign [terminal pass GND] - x1 y1 x2 y2
    wire metal1 [expr {($x1 + $x2) / 2.0}] 1 [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.2}] 0.34
    lassign [terminal core GND] - x1 y1 x2 y2
    set x [expr {$x2 - 1.0}]
    wire metal2 $x [expr {$y1 - 0.8}] $x [expr {$y1 + 0.2}] 0.4
    via via1 $x [expr {$y1 - 0.8}]
    wire metal1 $x 1 $x [expr {$y1 - 0.8}] 0.34
    lassign [terminal res GND] - x1 y1 x2 y2
    set y [expr {$y1 + 1.0}]
    wire metal2 [expr {$x1 - 0.8}] $y $x2 $y 0.4
    via via1 [expr {$x1 - 0.8}] $y
    wire metal1 [expr {$x1 - 0.8}] 1 [expr {$x1 - 0.8}] $y 0.34
    foreach {name which} {mirrors 0 cgpair 1} {
        lassign [terminal $name GND $which] layer x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        wire metal2 $x2 $y [expr {$right - 1}] $y 0.32
        via via1 [expr {$right - 1}] $y
    }

    # Route VG on met2 and met3 from the driver to the pass array
    lassign [terminal caps VG] - - vg_caps_bottom - vg_caps_top
    lassign [terminal pass VG] - vg_pass_left vg_pass_bottom - vg_pass_top
    # The caps' GND ring on met2 ends at the VG port, so the run stays inside the port's height at the edge
    set caps_edge [lindex [terminal caps VG] 3]
    set run_bottom [expr {$vg_caps_bottom + 0.2}]
    set run_top $vg_pass_top
    rect metal2 $caps_edge $run_bottom [expr {$caps_edge + 0.7}] [expr {$vg_caps_top - 0.2}]
    rect metal2 [expr {$caps_edge + 0.7}] $run_bottom $vg_pass_left $run_top
    set lane $middle_track(VG)
    set run_middle [expr {($run_bottom + $run_top) / 2.0}]
    via via2 $lane $run_middle
    set vg_core [to_track core VG $lane]
    set vg_mirrors [to_track mirrors VG $lane]
    wire metal3 $lane $run_middle $lane $vg_mirrors $track_width
    set vg_length(metal2) [expr {$vg_pass_left - $caps_edge + 2 * ($column + 0.5 - $lane)}]
    set vg_length(metal3) [expr {$vg_mirrors - $run_middle}]

    # Shield VG with met4 tied to VIN: over the run, over the lane, and over VG's own
    # met2 and met3 in the pass cell, the core and the mirrors; inside ldo_caps VG is
    # on the met4 top plates of CD and CD2, where no shield can pass
    set margin 0.5
    rect metal4 [expr {$caps_edge - 0.3}] [expr {$run_bottom - $margin}] [expr {$vg_pass_left + 0.3}] [expr {$run_top + $margin}]
    rect metal4 [expr {$lane - 0.3 - $margin}] [expr {$run_bottom - $margin}] [expr {$column + 0.5 + $margin}] [expr {$vg_mirrors + 0.16 + $margin}]
    foreach name {pass core mirrors} {
        lassign [net_extent $name VG] x1 y1 x2 y2
        rect metal4 [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        puts [format "ldo: shield over VG in %s from %.2f %.2f to %.2f %.2f" $name $x1 $y1 $x2 $y2]
    }

    # Bring VIN from the pass array to the pin, the core, the resistors and the mirrors
    lassign [terminal pass VIN] - bus_left bus_bottom bus_right bus_top
    set spine [expr {$core_right + 2.51}]
    set plate_bottom [expr {[lindex [terminal pass VIN] 4] - 6.27}]
    rect metal4 [expr {$spine - 1.0}] $plate_bottom $right $bus_top
    for {set x [expr {$bus_left + 0.6}]} {$x < $bus_right - 0.4} {set x [expr {$x + 1.0}]} {
        rect via3 [expr {$x - 0.16}] [expr {$bus_bottom + 0.3}] [expr {$x + 0.16}] [expr {$bus_top - 0.3}]
    }
    lassign [terminal core VIN] - core_bus_left core_bus_bottom core_bus_right core_bus_top
    rect metal4 [expr {$spine - 1.0}] $plate_bottom [expr {$spine + 1.0}] $core_bus_top
    rect metal4 [expr {$core_bus_right - 8.0}] $core_bus_bottom [expr {$spine + 1.0}] $core_bus_top
    for {set x [expr {$core_bus_right - 7.4}]} {$x < $core_bus_right - 0.4} {set x [expr {$x + 1.0}]} {
        rect via3 [expr {$x - 0.16}] [expr {$core_bus_bottom + 0.3}] [expr {$x + 0.16}] [expr {$core_bus_top - 0.3}]
    }
    lassign [terminal res VIN] - x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    wire metal2 $x [expr {$y1 - 0.8}] $x $y2 0.4
    via via2 $x [expr {$y1 - 0.8}]
    wire metal3 $x [expr {$y1 - 0.8}] $x $low_track(VIN) $track_width
    via via2 $x $low_track(VIN)
    wire metal2 $x $low_track(VIN) $spine $low_track(VIN) 0.32
    stack metal2 metal4 $spine $low_track(VIN)

    # Feed the mirrors from the core's VIN bus on a met3 track of their own, apart from the shield
    set vin_mirrors [to_track mirrors VIN $middle_track(VIN)]
    set core_bus_middle [expr {($core_bus_bottom + $core_bus_top) / 2.0}]
    wire metal3 $middle_track(VIN) $core_bus_middle $middle_track(VIN) $vin_mirrors $track_width
    rect metal3 [expr {$middle_track(VIN) - $track_width / 2.0}] $core_bus_bottom [expr {$core_bus_left + 0.5}] $core_bus_top

    # Join the shield to the core's VIN bus through via3, its only tie to VIN
    rect metal4 [expr {$lane - 0.8}] $core_bus_bottom [expr {$core_bus_left + 4.0}] $core_bus_top
    for {set x [expr {$core_bus_left + 1.0}]} {$x < $core_bus_left + 3.8} {set x [expr {$x + 1.0}]} {
        rect via3 [expr {$x - 0.16}] [expr {$core_bus_bottom + 0.3}] [expr {$x + 0.16}] [expr {$core_bus_top - 0.3}]
    }

    # Take VOUT down to its pin and to CM
    lassign [terminal pass VOUT] - out_left out_bottom out_right out_top
    rect metal3 $out_left 0 $out_right $out_top
    lassign [terminal caps VOUT] - x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    wire metal3 $x $y1 $x $bottom_track(VOUT) $track_width
    via via2 $x $bottom_track(VOUT)
    wire metal2 $x $bottom_track(VOUT) [expr {$out_left + 1.0}] $bottom_track(VOUT) 0.32
    via via2 [expr {$out_left + 1.0}] $bottom_track(VOUT)

    # Connect the caps' bottom ports to their channel tracks
    foreach net {VO1 VRG ND} {
        lassign [terminal caps $net] layer x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        if {$layer eq "metal4"} {
            wire metal4 $x $y2 $x 8.2 0.6
            via via3 $x 8.2
            wire metal3 $x 8.2 $x $bottom_track($net) $track_width
        } else {
            wire metal3 $x $y1 $x $bottom_track($net) $track_width
        }
        via via2 $x $bottom_track($net)
    }
    foreach net {VO1 ND} {
        set x [lindex [middle caps $net] 0]
        wire metal2 $x $bottom_track($net) $middle_track($net) $bottom_track($net) 0.32
        via via2 $middle_track($net) $bottom_track($net)
    }
    set x [lindex [middle caps VRG] 0]
    wire metal2 $x $bottom_track(VRG) $right_track(VRG) $bottom_track(VRG) 0.32
    via via2 $right_track(VRG) $bottom_track(VRG)

    # Connect the caps' side and top ports
    lassign [terminal caps SNS] - x1 y1 x2 y2
    set sns_caps [expr {($y1 + $y2) / 2.0}]
    wire metal3 $x2 $sns_caps $middle_track(SNS) $sns_caps 0.5
    foreach net {VBC VGL} {
        lassign [terminal caps $net] - x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        wire metal4 $x2 $y $middle_track($net) $y 0.6
        via via3 $middle_track($net) $y
        set caps_side($net) $y
    }
    lassign [terminal caps SN] - x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    wire metal4 $x $y2 $x $top_track(SN) 0.6
    stack metal3 metal4 $x $top_track(SN)
    via via2 $x $top_track(SN)
    set sn_caps $x
    lassign [terminal caps VR] - x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    wire metal4 $x1 $y $left_track(VR) $y 0.6
    via via3 $left_track(VR) $y
    wire metal3 $left_track(VR) $y $left_track(VR) $top_track(VR) $track_width
    via via2 $left_track(VR) $top_track(VR)

    # Drop the core's bottom ports into the channel below it
    foreach {net track side} {VO1 VO1 middle VBP VBP right} {
        lassign [terminal core $net] - x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        wire metal2 $x [expr {$y1 - 0.8}] $x $y2 0.32
        via via2 $x [expr {$y1 - 0.8}]
        wire metal3 $x [expr {$y1 - 0.8}] $x $low_track($track) $track_width
        via via2 $x $low_track($track)
        set target [expr {$side eq "middle" ? $middle_track($net) : $right_track($net)}]
        wire metal2 $x $low_track($track) $target $low_track($track) 0.32
        via via2 $target $low_track($track)
        set low($net) $low_track($track)
    }

    # Take the resistors' ND and NR out
    lassign [terminal res ND] - x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    wire metal2 $x $y1 $x $low_track(ND) 0.4
    wire metal2 $x $low_track(ND) $middle_track(ND) $low_track(ND) 0.32
    via via2 $middle_track(ND) $low_track(ND)
    lassign [terminal res NR] - x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    wire metal2 $x [expr {$y1 - 0.8}] $x $y2 0.4
    via via2 $x [expr {$y1 - 0.8}]
    wire metal3 $x [expr {$y1 - 0.8}] $x $low_track(NR) $track_width
    via via2 $x $low_track(NR)
    wire metal2 $x $low_track(NR) $right_track(NR) $low_track(NR) 0.32
    via via2 $right_track(NR) $low_track(NR)

    # Run the side ports of the core and the mirrors to the channels
    foreach net {SN VBC} {set core_side($net) [to_track core $net $middle_track($net)]}
    foreach net {VRG NT VR ST VBN} {set core_side($net) [to_track core $net $right_track($net)]}
    foreach net {VO1 N3 VBC} {set mirrors_side($net) [to_track mirrors $net $middle_track($net)]}
    foreach net {SN VGL VGH NT ST VBN VBP NR} {set mirrors_side($net) [to_track mirrors $net $right_track($net)]}
    lassign [terminal core VREF] - x1 y1 x2 y2
    set vref [expr {($y1 + $y2) / 2.0}]
    wire metal2 $x2 $vref [expr {$right - 0.16}] $vref 0.32

    # Drop the common-gate pairs' bottom ports into the gap above the mirrors
    foreach net {VGH VO1 N3 VGL} {
        lassign [terminal cgpair $net] - x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        wire metal3 $x $y1 $x $gap_track($net) $track_width
        via via2 $x $gap_track($net)
        set gap_x($net) $x
    }
    wire metal2 $gap_x(VGH) $gap_track(VGH) $right_track(VGH) $gap_track(VGH) 0.32
    via via2 $right_track(VGH) $gap_track(VGH)
    foreach net {VO1 N3} {
        wire metal2 $middle_track($net) $gap_track($net) $gap_x($net) $gap_track($net) 0.32
        via via2 $middle_track($net) $gap_track($net)
    }
    wire metal2 $middle_track(VGL) $gap_track(VGL) $right_track(VGL) $gap_track(VGL) 0.32
    via via2 $middle_track(VGL) $gap_track(VGL)
    via via2 $right_track(VGL) $gap_track(VGL)

    # Lift the common-gate pairs' top ports into the channel above
    foreach net {VR SNS} {
        lassign [terminal cgpair $net] - x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        wire metal3 $x $y2 $x $top_track($net) $track_width
        via via2 $x $top_track($net)
        set top_x($net) $x
    }

    # Draw the tracks of the channels
    wire metal2 $left_track(VR) $top_track(VR) $right_track(VR) $top_track(VR) 0.32
    via via2 $right_track(VR) $top_track(VR)
    wire metal2 $sn_caps $top_track(SN) $right_track(SN) $top_track(SN) 0.32
    via via2 $middle_track(SN) $top_track(SN)
    via via2 $right_track(SN) $top_track(SN)
    wire metal2 $middle_track(SNS) $top_track(SNS) $top_x(SNS) $top_track(SNS) 0.32
    via via2 $middle_track(SNS) $top_track(SNS)
    set vertical [list \
        SNS $middle_track(SNS) $sns_caps $top_track(SNS) \
        VGL $middle_track(VGL) $caps_side(VGL) $gap_track(VGL) \
        VBC $middle_track(VBC) $caps_side(VBC) $mirrors_side(VBC) \
        SN $middle_track(SN) $core_side(SN) $top_track(SN) \
        VO1 $middle_track(VO1) $bottom_track(VO1) $gap_track(VO1) \
        N3 $middle_track(N3) $mirrors_side(N3) $gap_track(N3) \
        ND $middle_track(ND) $bottom_track(ND) $low_track(ND) \
        VR $right_track(VR) $core_side(VR) $top_track(VR) \
        SN $right_track(SN) $mirrors_side(SN) $top_track(SN) \
        VGL $right_track(VGL) $mirrors_side(VGL) $gap_track(VGL) \
        VGH $right_track(VGH) $mirrors_side(VGH) $gap_track(VGH) \
        NT $right_track(NT) $core_side(NT) $mirrors_side(NT) \
        ST $right_track(ST) $core_side(ST) $mirrors_side(ST) \
        VBN $right_track(VBN) $core_side(VBN) $mirrors_side(VBN) \
        VBP $right_track(VBP) $low(VBP) $mirrors_side(VBP) \
        NR $right_track(NR) $low_track(NR) $mirrors_side(NR) \
        VRG $right_track(VRG) $bottom_track(VRG) $core_side(VRG)]
    foreach {net x y1 y2} $vertical {
        wire metal3 $x $y1 $x $y2 $track_width
    }
    wire metal3 $top_x(SNS) $top_track(SNS) $top_x(SNS) [expr {$top - 0.3}] 0.6

    # Label the pins
    pin VIN metal4 [expr {$right - 2.0}] $plate_bottom $right $bus_top 1
    pin VOUT metal3 $out_left 0 $out_right 2.0 2
    pin SNS metal3 [expr {$top_x(SNS) - 0.3}] [expr {$top - 2.0}] [expr {$top_x(SNS) + 0.3}] $top 3
    pin VREF metal2 [expr {$right - 2.0}] [expr {$vref - 0.16}] $right [expr {$vref + 0.16}] 4
    pin GND metal1 20.0 0 40.0 2.0 5

    # Report VG's drawn length on each layer
    foreach layer {metal2 metal3} {
        puts [format "ldo: VG drawn on %s over %.2f um" $layer $vg_length($layer)]
    }

    # Check and write the layout and its abstract
    cumsize::magic::finish ldo $output
    set abstract [file rootname $output].lef
    file delete -force $abstract
    lef write [file rootname $output] -hide
    if {![file exists $abstract]} {
        error "lef write made no $abstract"
    }
    puts "ldo: wrote $abstract"
}

# CUMSIZE_CELLS and CUMSIZE_LAYOUT in the environment replace the folder of drawn cells and the layout
if {[catch {
    set cells [cumsize::magic::setting CUMSIZE_CELLS [file join $root build ldo magic]]
    set output [cumsize::magic::setting CUMSIZE_LAYOUT [file join $root build ldo ldo.gds]]
    draw $output
} message]} {
    puts stderr "ldo: $message"
    exit 1
}
quit -noprompt
