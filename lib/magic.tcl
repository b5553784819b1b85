# Magic drawing helpers

namespace eval ::cumsize::magic {}

# Paint one rectangle, corners in um
proc ::cumsize::magic::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Convert um to Magic's internal grid
proc ::cumsize::magic::grid {value} {
    return [expr {round([magic::u2i $value])}]
}

# Format a coordinate for reports
proc ::cumsize::magic::um {value} {
    return [format %.3f $value]
}

# Generate a kit device cell and return its name
proc ::cumsize::magic::device {gencell args} {
    set name [magic::gencell_makecell sky130::$gencell {*}$args]
    if {$name eq "" || [lsearch -exact [cellname list allcells] $name] < 0} {
        error "device generator $gencell made no cell for {$args}"
    }
    return $name
}

# Place a cell instance with its origin at x y (um)
proc ::cumsize::magic::place {cell instance x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
    identify $instance
}

# Return the bounding box of a list of rectangles
proc ::cumsize::magic::extent {rects} {
    if {[llength $rects] == 0} {
        error "no rectangles to measure"
    }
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

# Read the rectangles of one layer from a cell's saved .mag file, in um
proc ::cumsize::magic::shapes {cell layer} {
    writeall force $cell
    set path [file join [pwd] $cell.mag]
    if {![file readable $path]} {
        error "cell $cell was not written to $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # A cell wholly on the lambda grid is saved without magscale, in lambda of 0.01 um
    set scale 0.01
    set rects {}
    set current ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> current]} {
        } elseif {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                               [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $rects
}

# Draw a closed tap ring whose contact centre line is the box x1 y1 x2 y2
#   kind is n (n+ tap in n-well) or p (p+ tap in substrate)
proc ::cumsize::magic::tap_ring {kind x1 y1 x2 y2 {width 0.29}} {
    if {$kind eq "n"} {
        set tap nsd
        set contact nsc
    } else {
        set tap psd
        set contact psc
    }
    set half [expr {$width / 2.0}]
    set contact_half 0.085
    set li_half 0.085
    set metal_half 0.17

    # draw the four sides
    foreach side [list \
            [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
            [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side ax ay bx by
        rect $tap [expr {$ax - $half}] [expr {$ay - $half}] [expr {$bx + $half}] [expr {$by + $half}]
        rect li [expr {$ax - $li_half}] [expr {$ay - $li_half}] [expr {$bx + $li_half}] [expr {$by + $li_half}]
        rect metal1 [expr {$ax - $metal_half}] [expr {$ay - $metal_half}] [expr {$bx + $metal_half}] [expr {$by + $metal_half}]
    }

    # add contacts, kept clear of the corners
    set inset 0.4
    foreach side [list \
            [list [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] $y1] \
            [list [expr {$x1 + $inset}] $y2 [expr {$x2 - $inset}] $y2] \
            [list $x1 [expr {$y1 + $inset}] $x1 [expr {$y2 - $inset}]] \
            [list $x2 [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]]] {
        lassign $side ax ay bx by
        rect $contact [expr {$ax - $contact_half}] [expr {$ay - $contact_half}] [expr {$bx + $contact_half}] [expr {$by + $contact_half}]
        rect mcon [expr {$ax - $contact_half}] [expr {$ay - $contact_half}] [expr {$bx + $contact_half}] [expr {$by + $contact_half}]
    }
}

# Put a port label on a metal rectangle of the top cell
proc ::cumsize::magic::pin {name layer x1 y1 x2 y2 index} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# Run Magic's DRC on the edit cell and return the error count
proc ::cumsize::magic::drc_count {} {
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        set first [lmap v [lindex $boxes 0] {format %.3f [magic::i2u $v]}]
        puts "  drc: $why ([llength $boxes], first at $first)"
    }
    return $count
}

# Check the top cell, report its size, and write the layout
proc ::cumsize::magic::finish {cell output} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    set errors [drc_count]
    puts "$cell: Magic DRC errors $errors"
    set width [magic::i2u [expr {$x2 - $x1}]]
    set height [magic::i2u [expr {$y2 - $y1}]]
    puts "$cell: cell [format %.2f $width] um x [format %.2f $height] um, [format %.1f [expr {$width * $height}]] um2"
    save $cell
    file delete -force $output
    gds write $output
    if {![file exists $output]} {
        error "gds write made no $output"
    }
    puts "$cell: wrote $output"
}

# Open an empty cell in a fresh work folder beside the output
proc ::cumsize::magic::start {cell output} {
    # Empty the folder first, because load would read an old cell
    set work [file join [file dirname $output] magic $cell]
    file delete -force $work
    file mkdir $work
    cd $work
    load $cell -silent
    box 0 0 0 0
}

# Return the value of one of cumsize's environment variables, or the default when unset
#   An empty value is refused, because it names no file.
proc ::cumsize::magic::setting {name default} {
    if {![info exists ::env($name)]} {
        return $default
    }
    if {[string trim $::env($name)] eq ""} {
        error "$name is set in the environment but empty; unset it or give a path"
    }
    return [file normalize $::env($name)]
}

# Draw a cell from its schematic, and exit 1 on any error
#   CUMSIZE_SCHEMATIC and CUMSIZE_LAYOUT in the environment replace the default paths
proc ::cumsize::magic::main {root block cell draw} {
    if {[catch {
        set schematic [setting CUMSIZE_SCHEMATIC [file join $root blocks $block xschem $cell.sch]]
        set output [setting CUMSIZE_LAYOUT [file join $root build $block $cell.gds]]
        $draw $schematic $output
    } message]} {
        puts stderr "$cell: $message"
        exit 1
    }
    quit -noprompt
}
