# gm/ID tables

namespace eval ::cumsize::table {
    variable width 5
    variable vgs_stop 1.8
    variable vgs_step 0.02
    variable default_vds {0.1 0.15 0.2 0.3 0.45 0.6 0.9 1.2}
    variable columns [list L(um) |VDS|(V) |VGS|(V) ID/W(A/um) gm/ID(1/V) gm/gds Cgg/W(F/um)]
    variable header_keys {device corner process temperature width fingers lengths vds vgs vbs model section simulator}
}

# Return the kit's combined model library, or fail naming what is missing
proc ::cumsize::table::model_library {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set library [file join $root $kit libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "kit $kit has no combined model library under PDK_ROOT=$root"
    }
    return [list $kit $library]
}

# Return n or p for a transistor that the kit's models define
proc ::cumsize::table::polarity {device library} {
    if {![regexp {^sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$} $device -> type]} {
        error "unknown device '$device': expected a sky130_fd_pr__nfet_01v8 or pfet_01v8 device"
    }
    set models [file join [file dirname $library] continuous models_fet.spice]
    if {![file readable $models]} {
        error "the kit's transistor models $models are missing"
    }
    set channel [open $models r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt\\s+$device\\s" $text]} {
        error "unknown device '$device': the kit's models do not define it"
    }
    return $type
}

# Write the sweep deck for one device at one corner
proc ::cumsize::table::deck {device type library process temperature lengths vds_list} {
    variable width
    variable vgs_stop
    variable vgs_step
    set sign [expr {$type eq "p" ? -1 : 1}]
    set lines [list "* gm/ID sweep of $device" \
        ".lib \"$library\" $process" \
        ".temp $temperature" \
        "Vgate gate 0 0" \
        "Vdrain drain 0 0"]
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "X$index drain gate 0 0 $device L=$length W=$width nf=1"
    }

    lappend lines .control "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    set saves {}
    for {set i 1} {$i <= [llength $lengths]} {incr i} {
        foreach quantity {id gm gds cgg} {
            lappend saves "@m.x$i.m$device\[$quantity\]"
        }
    }
    lappend lines "save [join $saves]"
    set index 0
    foreach vds $vds_list {
        incr index
        lappend lines "alter Vdrain dc = [expr {$sign * $vds}]"
        lappend lines "dc Vgate 0 [expr {$sign * $vgs_stop}] [expr {$sign * $vgs_step}]"
        lappend lines "wrdata sweep$index.txt [join $saves]"
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

# Read one wrdata file into rows of {vgs id gm gds cgg ...}
proc ::cumsize::table::read_sweep {path count columns} {
    if {![file readable $path]} {
        error "ngspice wrote no sweep $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set first 1
    foreach line [split [string trim $text] \n] {
        if {$first} {
            set first 0
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path: row '$line' has [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path: row '$line' holds '$field', not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] != $count} {
        error "$path: the sweep has [llength $rows] points, not $count"
    }
    return $rows
}

# Sweep a device and write its table; return the table's path
proc ::cumsize::table::generate {args} {
    variable width
    variable vgs_stop
    variable vgs_step
    variable default_vds
    variable columns

    set options [dict create -device "" -L "" -corner "" -temp "" -vds $default_vds \
        -out [file join $::cumsize::root tests cases tables] \
        -limits [file join $::cumsize::root signoff ldo.limits.toml]]
    set options [::cumsize::options $options $args]
    set device [dict get $options -device]
    set lengths [dict get $options -L]
    set vds_list [dict get $options -vds]
    foreach key {-device -L -corner} {
        if {[dict get $options $key] eq ""} {
            error "option $key is required"
        }
    }
    foreach length $lengths {
        if {![string is double -strict $length] || $length < 0.15 || $length > 100} {
            error "length '$length' is not a channel length in um from 0.15 to 100"
        }
    }
    foreach vds $vds_list {
        if {![string is double -strict $vds] || $vds <= 0 || $vds > 1.8} {
            error "|VDS| '$vds' is not a voltage above 0 V and at most 1.8 V"
        }
    }
    if {[llength [lsort -unique -real $lengths]] != [llength $lengths]} {
        error "a length is listed twice in '$lengths'"
    }
    if {[llength [lsort -unique -real $vds_list]] != [llength $vds_list]} {
        error "a |VDS| is listed twice in '$vds_list'"
    }

    # resolve the kit, device and corner before simulating
    lassign [model_library] kit library
    set type [polarity $device $library]
    set corner [::cumsize::limits::corner [dict get $options -limits] [dict get $options -corner]]
    set process [dict get $corner process]
    set temperature [dict get $corner temp]
    if {[dict get $options -temp] ne ""} {
        set temperature [dict get $options -temp]
        if {![string is double -strict $temperature]} {
            error "temperature '$temperature' is not a number"
        }
    }
    set corner_name [dict get $options -corner]
    set lengths [lsort -real $lengths]
    set vds_list [lsort -real $vds_list]

    # simulate in a run folder of its own
    set run [file join $::cumsize::root build table $device.$corner_name.[pid]]
    file delete -force $run
    file mkdir $run
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set channel [open [file join $run sweep.spice] w]
    puts -nonewline $channel [deck $device $type $library $process $temperature $lengths $vds_list]
    close $channel
    puts "table: sweeping $device at $corner_name ($process, $temperature C), L {$lengths}, |VDS| {$vds_list}"
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b sweep.spice > ngspice.log 2>@1} message]
    cd $here
    set log [file join $run ngspice.log]
    if {$status} {
        error "ngspice failed on $device at $corner_name: $message (log $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|could not find).*$} $text line]} {
        error "ngspice reported '$line' on $device at $corner_name (log $log)"
    }
    if {![regexp -line {^\*+ ngspice-(\S+)} $text -> version]} {
        regexp -line {ngspice-(\d+\S*)} $text -> version
    }
    if {![info exists version]} {
        set version unknown
    }

    # collect the rows and normalise them
    set count [expr {int(round($vgs_stop / $vgs_step)) + 1}]
    array set body {}
    set index 0
    foreach vds $vds_list {
        incr index
        set rows [read_sweep [file join $run sweep$index.txt] $count [expr {1 + 4 * [llength $lengths]}]]
        set column 1
        foreach length $lengths {
            foreach row $rows {
                set vgs [expr {abs([lindex $row 0])}]
                lassign [lrange $row $column [expr {$column + 3}]] id gm gds cgg
                set id [expr {abs($id)}]
                if {$id <= 0 || $gds <= 0 || $gm <= 0} {
                    error "the sweep of $device at L=$length |VDS|=$vds |VGS|=$vgs has id $id, gm $gm, gds $gds"
                }
                lappend body($length) [format "%g\t%g\t%.3f\t%.6g\t%.6g\t%.6g\t%.6g" \
                    $length $vds $vgs [expr {$id / $width}] [expr {$gm / $id}] \
                    [expr {$gm / $gds}] [expr {$cgg / $width}]]
            }
            incr column 4
        }
    }

    # write the table only when every sweep was read
    set command "cumsize table -device $device -L {$lengths} -corner $corner_name"
    if {[dict get $options -temp] ne ""} {
        append command " -temp $temperature"
    }
    if {$vds_list ne [lsort -real $default_vds]} {
        append command " -vds {$vds_list}"
    }
    set text "# gm/ID table generated by `$command`; do not edit\n"
    append text "# device: $device\n"
    append text "# corner: $corner_name\n"
    append text "# process: $process\n"
    append text "# temperature: $temperature\n"
    append text "# width: $width\n"
    append text "# fingers: 1\n"
    append text "# lengths: $lengths\n"
    append text "# vds: $vds_list\n"
    append text "# vgs: 0 $vgs_stop $vgs_step\n"
    append text "# vbs: 0\n"
    append text "# model: $kit/libs.tech/combined/sky130.lib.spice\n"
    append text "# section: $process\n"
    append text "# simulator: ngspice-$version\n"
    append text [join $columns \t]\n
    foreach length $lengths {
        append text [join $body($length) \n]\n
    }
    file mkdir [dict get $options -out]
    set path [file join [dict get $options -out] $device.$corner_name.tsv]
    set channel [open $path.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.partial $path
    file delete -force $run
    puts "table: wrote $path ([expr {[llength $lengths] * [llength $vds_list] * $count}] rows)"
    return $path
}

# Read a table file into a dict of its header and rows by L and |VDS|
proc ::cumsize::table::load {path} {
    variable columns
    variable header_keys
    if {![file readable $path]} {
        error "$path: table not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header [dict create]
    set rows [dict create]
    set number 0
    set seen_columns 0
    foreach line [split $text \n] {
        incr number
        if {$line eq ""} continue
        if {[string match "#*" $line]} {
            if {$number == 1} {
                if {![string match "# gm/ID table *" $line]} {
                    error "$path:1: not a gm/ID table (title line '$line')"
                }
                continue
            }
            if {![regexp {^# ([a-z]+): (.+)$} $line -> key value]} {
                error "$path:$number: header line '$line' cannot be parsed"
            }
            if {$key ni $header_keys} {
                error "$path:$number: unknown header key '$key'"
            }
            if {[dict exists $header $key]} {
                error "$path:$number: header key '$key' is given twice"
            }
            dict set header $key $value
            continue
        }
        if {!$seen_columns} {
            if {[split $line \t] ne $columns} {
                error "$path:$number: column line '$line' is not '[join $columns \t]'"
            }
            set seen_columns 1
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 7} {
            error "$path:$number: row '$line' has [llength $fields] fields, not 7"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: row '$line' holds '$field', not a number"
            }
        }
        lassign $fields length vds vgs idw gmid gmgds cggw
        if {$idw <= 0 || $gmid <= 0} {
            error "$path:$number: row '$line' has a current or gm/ID that is not positive"
        }
        dict lappend rows [list $length $vds] [list $vgs $idw $gmid $gmgds $cggw]
    }
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            error "$path: header has no '$key'"
        }
    }
    if {!$seen_columns} {
        error "$path: no column line"
    }

    # every L and |VDS| of the header must hold the same full sweep
    set lengths [dict get $header lengths]
    set vds_list [dict get $header vds]
    foreach value [concat $lengths $vds_list] {
        if {![string is double -strict $value]} {
            error "$path: header value '$value' is not a number"
        }
    }
    set count ""
    set sorted [dict create]
    foreach length $lengths {
        foreach vds $vds_list {
            set key [find_key $rows $length $vds]
            if {$key eq ""} {
                error "$path: no rows for L=$length |VDS|=$vds"
            }
            set sweep [lsort -real -index 0 [dict get $rows $key]]
            if {$count eq ""} {
                set count [llength $sweep]
            } elseif {[llength $sweep] != $count} {
                error "$path: L=$length |VDS|=$vds has [llength $sweep] rows, not $count"
            }
            if {[llength [lsort -unique -real -index 0 $sweep]] != $count} {
                error "$path: L=$length |VDS|=$vds has a |VGS| twice"
            }
            dict set sorted [list $length $vds] $sweep
            dict unset rows $key
        }
    }
    if {[dict size $rows] > 0} {
        lassign [lindex [dict keys $rows] 0] length vds
        error "$path: rows for L=$length |VDS|=$vds are not in the header"
    }
    if {$count < 2} {
        error "$path: the sweep has fewer than 2 points"
    }
    return [dict create path $path header $header sweeps $sorted]
}

# Find the row key equal to an L and |VDS| within rounding
proc ::cumsize::table::find_key {rows length vds} {
    foreach key [dict keys $rows] {
        lassign $key row_length row_vds
        if {abs($row_length - $length) <= 1e-9 * max(1.0, abs($length))
            && abs($row_vds - $vds) <= 1e-9} {
            return $key
        }
    }
    return ""
}

# Return the sweep at a tabulated L and |VDS|, or fail naming the value
proc ::cumsize::table::sweep {table length vds} {
    set path [dict get $table path]
    set header [dict get $table header]
    set key [find_key [dict get $table sweeps] $length $vds]
    if {$key ne ""} {
        return [dict get $table sweeps $key]
    }
    if {[find_key [dict get $table sweeps] $length [lindex [dict get $header vds] 0]] eq ""} {
        error "$path: L=$length is not in the table (lengths [dict get $header lengths])"
    }
    error "$path: |VDS|=$vds is not in the table (|VDS| [dict get $header vds])"
}

# Look up a bias point by gm/ID, |VGS| or ID/W at a tabulated L and |VDS|
#
# gm/ID is searched from the highest |VGS| down and the first crossing is
# taken, which keeps the point on the branch that runs into strong inversion.
# Hot short-channel devices reach some gm/ID values again in the leakage
# region near |VGS| = 0, where the current means nothing for sizing.
proc ::cumsize::table::lookup {table length vds by value} {
    set path [dict get $table path]
    set sweep [sweep $table $length $vds]
    if {![string is double -strict $value]} {
        error "$path: $by '$value' is not a number"
    }
    switch -- $by {
        gmid {
            set values [lmap row $sweep {lindex $row 2}]
            set high [tcl::mathfunc::max {*}$values]
            set low [tcl::mathfunc::min {*}$values]
            if {$value > $high || $value < $low} {
                error "$path: gm/ID $value is outside the tabulated range $low to $high at L=$length |VDS|=$vds"
            }
            for {set i [expr {[llength $sweep] - 2}]} {$i >= 0} {incr i -1} {
                set a [lindex $values $i]
                set b [lindex $values [expr {$i + 1}]]
                if {min($a, $b) <= $value && $value <= max($a, $b)} {
                    set fraction [expr {$a == $b ? 0.0 : ($a - $value) / ($a - $b)}]
                    return [interpolate [lindex $sweep $i] [lindex $sweep [expr {$i + 1}]] $fraction]
                }
            }
        }
        vgs {
            set first [lindex $sweep 0 0]
            set last [lindex $sweep end 0]
            if {$value < $first || $value > $last} {
                error "$path: |VGS| $value is outside the tabulated range $first to $last at L=$length |VDS|=$vds"
            }
            for {set i 0} {$i < [llength $sweep] - 1} {incr i} {
                set a [lindex $sweep $i 0]
                set b [lindex $sweep [expr {$i + 1}] 0]
                if {$value >= $a && $value <= $b} {
                    return [interpolate [lindex $sweep $i] [lindex $sweep [expr {$i + 1}]] \
                        [expr {($value - $a) / ($b - $a)}]]
                }
            }
        }
        idw {
            set values [lmap row $sweep {lindex $row 1}]
            set low [lindex $values 0]
            set high [lindex $values end]
            if {$value <= 0 || $value < $low || $value > $high} {
                error "$path: ID/W $value is outside the tabulated range $low to $high at L=$length |VDS|=$vds"
            }
            for {set i 0} {$i < [llength $sweep] - 1} {incr i} {
                set a [lindex $values $i]
                set b [lindex $values [expr {$i + 1}]]
                if {$b < $a} {
                    error "$path: ID/W falls with |VGS| at L=$length |VDS|=$vds, row [expr {$i + 2}] of the sweep"
                }
                if {$value >= $a && $value <= $b} {
                    set fraction [expr {$a == $b ? 0.0 : (log($value) - log($a)) / (log($b) - log($a))}]
                    return [interpolate [lindex $sweep $i] [lindex $sweep [expr {$i + 1}]] $fraction]
                }
            }
        }
        default {
            error "lookup by '$by': expected gmid, vgs or idw"
        }
    }
}

# Interpolate between two rows; ID/W geometrically, the rest linearly
proc ::cumsize::table::interpolate {a b fraction} {
    lassign $a vgs_a idw_a gmid_a gmgds_a cggw_a
    lassign $b vgs_b idw_b gmid_b gmgds_b cggw_b
    set f $fraction
    return [dict create \
        vgs [expr {$vgs_a + $f * ($vgs_b - $vgs_a)}] \
        idw [expr {exp(log($idw_a) + $f * (log($idw_b) - log($idw_a)))}] \
        gmid [expr {$gmid_a + $f * ($gmid_b - $gmid_a)}] \
        gmgds [expr {$gmgds_a + $f * ($gmgds_b - $gmgds_a)}] \
        cggw [expr {$cggw_a + $f * ($cggw_b - $cggw_a)}]]
}
