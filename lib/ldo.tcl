# LDO sizer

namespace eval ::cumsize::ldo {
    variable tables [dict create]
    variable mismatch {nfet 3.356e-3 pfet 5.856e-3}
    variable max_finger 5.0
}

# Option and input handling

proc ::cumsize::ldo::command {args} {
    set options [dict create -spec "" \
        -schematic [file join $::cumsize::root blocks ldo xschem ldo.sch] \
        -out "" \
        -tables [file join $::cumsize::root tests cases tables] \
        -limits [file join $::cumsize::root signoff ldo.limits.toml] \
        -report [file join $::cumsize::root build ldo sizing.md]]
    set options [::cumsize::options $options $args]
    if {[dict get $options -spec] eq ""} {
        error "option -spec is required"
    }
    if {[dict get $options -out] eq ""} {
        dict set options -out [dict get $options -schematic]
    }
    set limits [dict get $options -limits]
    if {![file readable $limits]} {
        error "$limits: limits not found"
    }
    set spec [::cumsize::spec::read [dict get $options -spec] $limits]
    if {[dict get $spec block] ne "ldo"} {
        error "[dict get $options -spec]: the spec is for block '[dict get $spec block]', not ldo"
    }
    set design [size $spec $options]
    write_schematic $design [dict get $options -schematic] [dict get $options -out]
    set report [report $design]
    file mkdir [file dirname [dict get $options -report]]
    set channel [open [dict get $options -report] w]
    puts -nonewline $channel $report
    close $channel
    set channel [open [file rootname [dict get $options -report]].tsv w]
    puts -nonewline $channel [operating_points $design]
    close $channel
    set channel [open [file rootname [dict get $options -report]]_predictions.tsv w]
    puts -nonewline $channel [prediction_table $design]
    close $channel
    puts "size ldo: wrote [dict get $options -out] and [dict get $options -report]"
    return $design
}

# Return one choice of the spec, which must be given
proc ::cumsize::ldo::choice {spec key} {
    if {![dict exists $spec choices $key]} {
        error "the spec has no choice '$key'"
    }
    return [dict get $spec choices $key]
}

# Tables and lookups

proc ::cumsize::ldo::table {directory corner type} {
    variable tables
    set path [file join $directory sky130_fd_pr__${type}_01v8.$corner.tsv]
    if {![dict exists $tables $path]} {
        if {![file readable $path]} {
            error "$path: table not found (write it with cumsize table -device sky130_fd_pr__${type}_01v8 -corner $corner)"
        }
        dict set tables $path [::cumsize::table::load $path]
    }
    return [dict get $tables $path]
}

# Return the tabulated |VDS| nearest to a voltage
proc ::cumsize::ldo::column {table vds} {
    set best ""
    foreach value [dict get $table header vds] {
        if {$best eq "" || abs($value - $vds) < abs($best - $vds)} {
            set best $value
        }
    }
    return $best
}

# Operating point of a device of width W at a current and |VDS|
proc ::cumsize::ldo::point {table length width current vds} {
    set column [column $table $vds]
    set row [::cumsize::table::lookup $table $length $column idw [expr {$current / $width}]]
    set gm [expr {[dict get $row gmid] * $current}]
    dict set row id $current
    dict set row gm $gm
    dict set row gds [expr {$gm / [dict get $row gmgds]}]
    dict set row cgg [expr {[dict get $row cggw] * $width}]
    dict set row vdsat [expr {2.0 / [dict get $row gmid]}]
    return $row
}

# Drain current at a |VGS| and any |VDS|, interpolating between columns
#
# Below the lowest column the current is scaled in proportion to |VDS|, which
# is the triode limit of a device whose gate is far above threshold.
proc ::cumsize::ldo::current {table length width vgs vds} {
    set columns [lsort -real [dict get $table header vds]]
    set first [lindex $columns 0]
    if {$vds <= $first} {
        set row [::cumsize::table::lookup $table $length $first vgs $vgs]
        return [expr {[dict get $row idw] * $width * max($vds, 0.0) / $first}]
    }
    for {set i 0} {$i < [llength $columns] - 1} {incr i} {
        set a [lindex $columns $i]
        set b [lindex $columns [expr {$i + 1}]]
        if {$vds <= $b} {
            set ia [dict get [::cumsize::table::lookup $table $length $a vgs $vgs] idw]
            set ib [dict get [::cumsize::table::lookup $table $length $b vgs $vgs] idw]
            return [expr {$width * ($ia + ($vds - $a) / ($b - $a) * ($ib - $ia))}]
        }
    }
    set row [::cumsize::table::lookup $table $length [lindex $columns end] vgs $vgs]
    return [expr {[dict get $row idw] * $width}]
}

# Resistor of res_xhigh_po_0p35 at a corner, after the kit's model
proc ::cumsize::ldo::resistance {length corner} {
    set sheet [dict get {high 2300.0 low 1700.0 typical 2000.0} \
        [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]]
    set width 0.35
    set effective [expr {$width - 0.056 - 0.0672 * (0.69 - $width)}]
    set delta [expr {[dict get $corner temp] - 25.0}]
    set body [expr {$sheet * ($length - 0.0592) / $effective \
        * (1 + (-1.47e-3 - 5e-7 * $sheet) * $delta + 2.7e-6 * $delta * $delta)}]
    set head [expr {188.2 / ($width - 0.056 - 0.0672 * (0.69 - $width) + 1.41) \
        * (1 - 4.3e-4 * $delta - 1.3e-5 * $delta * $delta)}]
    return [expr {$body + 2 * $head}]
}

# Pick the record with the least value of a key; ties keep the first
proc ::cumsize::ldo::worst {records key} {
    if {[llength $records] == 0} {
        error "no records to pick the worst $key from"
    }
    set best ""
    foreach record $records {
        if {![dict exists $record $key] || ![string is double -strict [dict get $record $key]]} {
            error "record '$record' has no number for $key"
        }
        if {$best eq "" || [dict get $record $key] < [dict get $best $key]} {
            set best $record
        }
    }
    return $best
}

# Pick the record with the greatest value of a key; ties keep the first
proc ::cumsize::ldo::greatest {records key} {
    set negated {}
    foreach record $records {
        if {![dict exists $record $key] || ![string is double -strict [dict get $record $key]]} {
            error "record '$record' has no number for $key"
        }
        lappend negated [dict set record $key [expr {-[dict get $record $key]}]]
    }
    set pick [worst $negated $key]
    return [dict set pick $key [expr {-[dict get $pick $key]}]]
}

# Check gm3 against the window gm1/(gmp*R2) < gm3 < gm2/2
proc ::cumsize::ldo::check_window {gm3 low high where} {
    if {!($gm3 > $low && $gm3 < $high)} {
        error [format "gm3 = %.4g uS at %s is outside the window gm1/(gmp*R2) = %.4g uS < gm3 < gm2/2 = %.4g uS" \
            [expr {$gm3 * 1e6}] $where [expr {$low * 1e6}] [expr {$high * 1e6}]]
    }
}

# Bias reference

# Solve I*R = VGS(MRN1) - VGS(MRN2) for the reference current
proc ::cumsize::ldo::reference_current {table devices resistance} {
    set n1 [dict get $devices MRN1]
    set n2 [dict get $devices MRN2]
    set low 1e-10
    set high 2e-6
    for {set iteration 0} {$iteration < 80} {incr iteration} {
        set middle [expr {sqrt($low * $high)}]
        set vgs1 [dict get [point $table [dict get $n1 L] [dict get $n1 W] $middle 0.6] vgs]
        set vgs2 [dict get [point $table [dict get $n2 L] [dict get $n2 W] $middle 0.6] vgs]
        if {$middle * $resistance > $vgs1 - $vgs2} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Sizing

proc ::cumsize::ldo::size {spec options} {
    variable max_finger
    set directory [dict get $options -tables]
    set corners [::cumsize::limits::corners [dict get $options -limits]]
    set limits [::cumsize::toml::read [dict get $options -limits]]
    set vref [choice $spec vref]
    set unit [choice $spec unit_current]
    set design [dict create spec $spec vref $vref corners $corners limits $limits]
    dict set design connections [connections [dict get $options -schematic] [file join $::cumsize::root build ldo size]]

    # loads and load capacitances come from the phase-margin row
    foreach row [dict get $limits spec] {
        set rows([dict get $row name]) $row
    }
    foreach key {iload cload} {
        set values {}
        foreach text [dict get $rows(pm) at $key] {
            lappend values [format %g [::cumsize::spec::number $key $text]]
        }
        dict set design $key [lsort -real $values]
    }
    dict set design dropout_limit [expr {[dict get $rows(dropout) max] * 1e-3}]
    dict set design rows [array get rows]

    set typical ""
    foreach corner $corners {
        if {[dict get $corner name] eq "tt"} {set typical $corner}
    }
    if {$typical eq ""} {
        error "the limits have no tt corner to size at"
    }
    set nfet [table $directory tt nfet]
    set pfet [table $directory tt pfet]

    # gm3 sets the ratio of the pull-down mirror M12 to M3
    set fraction [choice $spec gm3_fraction]
    set k12 [pulldown_ratio $spec $fraction]
    dict set design gm3_fraction $fraction
    dict set design k12 $k12

    # size the devices with their own gm/ID at tt, in spec order
    #
    # A mirror repeats the finger of its reference, so that both see the same
    # narrow-width threshold, and its ratio becomes a whole number of fingers.
    set devices [dict create]
    foreach name [dict get $spec order] {
        set entry [dict get $spec devices $name]
        set type [dict get $entry type]
        set length [dict get $entry L]
        set table [expr {$type eq "nfet" ? $nfet : $pfet}]
        set record [dict create type $type L $length W 0 nf 1 mirror "" ratio "" \
            gmid [expr {[dict exists $entry gmid] ? [dict get $entry gmid] : ""}]]
        if {[dict exists $entry mirror]} {
            set reference [dict get $devices [dict get $entry mirror]]
            if {[dict get $reference L] != $length || [dict get $reference type] ne $type} {
                error "device $name mirrors [dict get $entry mirror] with another type or L"
            }
            set ratio [expr {[dict exists $entry ratio] ? [dict get $entry ratio] : [derived_ratio $spec $name $k12]}]
            if {$ratio eq ""} {
                error "device $name mirrors [dict get $entry mirror] without -ratio"
            }
            set finger [expr {[dict get $reference W] / [dict get $reference nf]}]
            set fingers [expr {max(1, int(round($ratio * [dict get $reference nf])))}]
            dict set record mirror [dict get $entry mirror]
            dict set record nf $fingers
            dict set record W [format %.2f [expr {$fingers * $finger}]]
            dict set record ratio [expr {double($fingers) / [dict get $reference nf]}]
            dict set devices $name $record
            continue
        }
        if {[dict exists $entry width]} {
            set width [dict get $entry width]
        } elseif {[dict exists $entry gmid]} {
            if {$name eq "MP"} {
                error "device MP is sized from dropout, not from gm/ID"
            }
            set current [expr {[dict exists $entry current] ? [dict get $entry current] * $unit : [kcl_current $spec $k12 $name $unit]}]
            set row [::cumsize::table::lookup $table $length 0.6 gmid [dict get $entry gmid]]
            set width [expr {$current / [dict get $row idw]}]
        } elseif {$name eq "MP"} {
            dict set devices $name $record
            continue
        } else {
            error "device $name needs -gmid, -mirror or -width"
        }
        set width [round_width $width]
        set fingers [expr {[dict exists $entry nf] ? int([dict get $entry nf]) : max(1, int(ceil($width / $max_finger - 1e-9)))}]
        set finger [expr {max(0.42, ceil($width / $fingers * 100.0 - 1e-6) / 100.0)}]
        dict set record nf $fingers
        dict set record W [format %.2f [expr {$fingers * $finger}]]
        dict set devices $name $record
    }
    foreach name {MRN1 MRN2 MRP1 MRP2 MBR M01 M02 M03 M04 MR MBH MBL MHa MHb MLa MLb M3 M4 M5 M6 M7 MBG M12 MP MS1 MS2 MS3 MS4
            MCB1 MCB2 MSN MPS MCN} {
        if {![dict exists $devices $name]} {
            error "the spec has no device $name"
        }
    }

    # the pull-down ratio is now a whole number of fingers
    set k12 [dict get $devices M12 ratio]
    dict set design k12 $k12

    # resistor length that gives the unit current at tt
    set vgs1 [dict get [point $nfet [dict get $devices MRN1 L] [dict get $devices MRN1 W] $unit 0.6] vgs]
    set vgs2 [dict get [point $nfet [dict get $devices MRN2 L] [dict get $devices MRN2 W] $unit 0.6] vgs]
    set target [expr {($vgs1 - $vgs2) / $unit}]
    set low 1.0
    set high 2000.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[resistance $middle $typical] > $target} {set high $middle} else {set low $middle}
    }
    dict set design resistor_length [format %.2f $middle]

    # pass device from dropout at the slowest corner
    dict set design devices $devices
    dict set design capacitors [dict create \
        CM [choice $spec cm] CD [choice $spec cd] CF [choice $spec cf] CB [choice $spec buffer_cc] CR [choice $spec buffer_cr] \
        CCN [choice $spec ccn] CD2 [choice $spec cd2] CBC [choice $spec cbc]]
    dict set design rd_length [choice $spec rd_length]
    set design [size_pass $design $directory]

    # operating points, models and predictions at every corner
    foreach corner $corners {
        set design [corner_points $design $directory $corner]
    }
    set design [predict $design $directory]
    return $design
}

# Round a width up to 10 nm and to the kit's least width
proc ::cumsize::ldo::round_width {width} {
    set rounded [expr {ceil($width * 100.0 - 1e-6) / 100.0}]
    return [format %.2f [expr {max(0.42, $rounded)}]]
}

# Ratio of M12 to M3 that gives gm3 = fraction * gm2 at tt
#
# gm2 = gm/ID(M5) * I(M7) and I(M7) = I(MBG) + I(M12) + I(MCN) - I(MPS), while
# gm3 = k * gm(MLb), so k = (r(MBG) + n) * f * g5 / (gLb - f * g5) in units of
# the unit current, with n the branch's idle current less its share from VIN.
proc ::cumsize::ldo::pulldown_ratio {spec fraction} {
    set devices [dict get $spec devices]
    foreach name {M5 MHa MBG} {
        if {![dict exists $devices $name]} {
            error "the spec has no device $name"
        }
    }
    set g5 [dict get $devices M5 gmid]
    set glb [dict get $devices MHa gmid]
    set sinks [expr {[dict get $devices MBG ratio] + [branch_net $spec]}]
    if {$fraction <= 0 || $fraction * $g5 >= $glb} {
        error [format "gm3_fraction %.4g cannot be reached: it must lie above 0 and below gm/ID(MLb)/gm/ID(M5) = %.4g" \
            $fraction [expr {$glb / $g5}]]
    }
    return [expr {$sinks * $fraction * $g5 / ($glb - $fraction * $g5)}]
}

# Net current that the branch draws from VG, in unit currents
proc ::cumsize::ldo::branch_net {spec} {
    return [expr {[choice $spec branch_idle] * (1.0 - [choice $spec branch_return])}]
}

# Mirror ratios that follow from other choices
proc ::cumsize::ldo::derived_ratio {spec name k12} {
    switch -- $name {
        M12 {return $k12}
        MSN {return [choice $spec branch_idle]}
        MPS {return [expr {[choice $spec branch_idle] * [choice $spec branch_return]}]}
    }
    return ""
}

# Currents that follow from the node equations rather than a mirror
proc ::cumsize::ldo::kcl_current {spec k12 name unit} {
    set devices [dict get $spec devices]
    set ratio7 [dict get $devices M7 ratio]
    set sinks [expr {[dict get $devices MBG ratio] + $k12 + [branch_net $spec]}]
    switch -- $name {
        M5 - M6 {return [expr {$sinks / $ratio7 * $unit}]}
        MCN {return [expr {[choice $spec branch_idle] * $unit}]}
    }
    error "device $name has no -current"
}

# Connections of every device, from xschem's netlist of the schematic
proc ::cumsize::ldo::connections {schematic folder} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set rcfile [file join $root $kit libs.tech xschem xschemrc]
    file mkdir $folder
    set netlist [file join $folder ldo.spice]
    file delete -force $netlist
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set top_subckt 1; set lvs_netlist 1; set undo_type memory} \
            -o [file normalize $folder] -N ldo.spice [file normalize $schematic] 2>@1} message]} {
        error "xschem could not netlist $schematic: $message"
    }
    if {![file readable $netlist]} {
        error "xschem wrote no netlist of $schematic"
    }
    set channel [open $netlist r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} continue
        set words [regexp -all -inline {\S+} $rest]
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        set nets [lrange $words 0 [expr {[lsearch -exact $words $model] - 1}]]
        if {[string match *fet* $model]} {
            if {[llength $nets] != 4} {
                error "$netlist: device $name has [llength $nets] terminals"
            }
            lassign $nets drain gate source bulk
            dict set result $name [dict create D $drain G $gate S $source B $bulk model $model]
        } else {
            dict set result $name [dict create nets $nets model $model]
        }
    }
    if {[dict size $result] == 0} {
        error "$netlist: no device found"
    }
    return $result
}

# Pass device: the least finger count that meets dropout with margin at every corner
proc ::cumsize::ldo::size_pass {design directory} {
    set spec [dict get $design spec]
    set finger [choice $spec pass_finger]
    set rows [expr {int([choice $spec pass_rows])}]
    set margin [choice $spec pass_margin]
    set target [expr {(1 - $margin) * [dict get $design dropout_limit]}]

    set records {}
    foreach corner [dict get $design corners] {
        set floor [gate_floor $design $directory $corner]
        set low 10.0
        set high 20000.0
        if {[dropout $design $directory $corner $high $floor] > $target} {
            error "no pass width up to $high um meets [expr {$target * 1e3}] mV of dropout at [dict get $corner name]"
        }
        for {set i 0} {$i < 50} {incr i} {
            set middle [expr {sqrt($low * $high)}]
            if {[dropout $design $directory $corner $middle $floor] > $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend records [dict create corner [dict get $corner name] width $high floor $floor]
    }
    set widest [dict get [greatest $records width] width]
    set fingers [expr {int(ceil($widest / $finger / $rows - 1e-9)) * $rows}]
    dict set design devices MP W [format %.2f [expr {$fingers * $finger}]]
    dict set design devices MP nf $fingers
    dict set design pass_records $records
    dict set design pass_target $target
    return $design
}

# Unit current of the reference at a corner
proc ::cumsize::ldo::unit_current {design directory corner} {
    set nfet [table $directory [dict get $corner name] nfet]
    set resistance [resistance [dict get $design resistor_length] $corner]
    return [reference_current $nfet [dict get $design devices] $resistance]
}

# Lowest gate voltage that the sinks reach in dropout
#
# In dropout VOUT sags, VO1 falls and M5 turns M7 nearly off. M7 is taken at
# the current it carries with VO1 100 mV below its quiescent level, and the
# sinks MBG and M12, at their quiescent gate voltages, pull VG down until they
# carry just that.
proc ::cumsize::ldo::gate_floor {design directory corner} {
    set nfet [table $directory [dict get $corner name] nfet]
    set devices [dict get $design devices]
    set unit [unit_current $design $directory $corner]
    set k12 [dict get $design k12]
    set ratio [dict get $devices MBG ratio]
    set seven [dict get $devices M7 ratio]
    set five [expr {($ratio + $k12) / $seven * $unit}]
    set vgs5 [dict get [point $nfet [dict get $devices M5 L] [dict get $devices M5 W] $five 0.6] vgs]
    set drive [expr {$seven * [current $nfet [dict get $devices M5 L] [dict get $devices M5 W] [expr {$vgs5 - 0.1}] 0.6]}]
    set bias [dict get [point $nfet [dict get $devices MRN1 L] [dict get $devices MRN1 W] $unit 0.6] vgs]
    set mirror [dict get [point $nfet [dict get $devices M3 L] [dict get $devices M3 W] $unit 0.6] vgs]

    # the branch sinks through MCN and MSN in series while MPS returns its share
    set spec [dict get $design spec]
    set returned [expr {[choice $spec branch_idle] * [choice $spec branch_return] * $unit}]
    set vbc [dict get [point $nfet [dict get $devices MCB2 L] [dict get $devices MCB2 W] $unit 0.6] vgs]

    set low 0.0
    set high 1.0
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set sink [expr {[current $nfet [dict get $devices MBG L] [dict get $devices MBG W] $bias $middle] \
            + [current $nfet [dict get $devices M12 L] [expr {[dict get $devices M3 W] * $k12}] $mirror $middle] \
            + [stack_current $nfet $devices $vbc $bias $middle] - $returned}]
        if {$sink > $drive} {set high $middle} else {set low $middle}
    }
    return $high
}

# Current of MCN over MSN with the drain of MCN at a voltage
#
# SN settles where both carry the same current, so the pair keeps sinking as
# the drain falls toward ground and MSN leaves saturation.
proc ::cumsize::ldo::stack_current {nfet devices vbc vbn drain} {
    set low 0.0
    set high $drain
    for {set i 0} {$i < 30} {incr i} {
        set source [expr {($low + $high) / 2}]
        set top [current $nfet [dict get $devices MCN L] [dict get $devices MCN W] [expr {max(0.0, $vbc - $source)}] [expr {$drain - $source}]]
        set bottom [current $nfet [dict get $devices MSN L] [dict get $devices MSN W] $vbn $source]
        if {$top > $bottom} {set low $source} else {set high $source}
    }
    return [current $nfet [dict get $devices MSN L] [dict get $devices MSN W] $vbn $low]
}

# Dropout of a pass width at a corner: VIN - VOUT where VOUT is 1% low on 120 ohm
proc ::cumsize::ldo::dropout {design directory corner width floor} {
    set pfet [table $directory [dict get $corner name] pfet]
    set length [dict get $design devices MP L]
    set vout [expr {0.99 * [dict get $design vref]}]
    set load [expr {$vout / 120.0}]
    set low $vout
    set high [expr {$vout + 1.0}]
    for {set i 0} {$i < 50} {incr i} {
        set vin [expr {($low + $high) / 2}]
        set vsg [expr {min(1.8, $vin - $floor)}]
        if {[current $pfet $length $width $vsg [expr {$vin - $vout}]] >= $load} {
            set high $vin
        } else {
            set low $vin
        }
    }
    return [expr {$high - $vout}]
}

# Currents of every device at a corner, from the unit current and the mirrors
proc ::cumsize::ldo::device_currents {design unit iload {tables ""} {points ""} {vds ""}} {
    set spec [dict get $design spec]
    set devices [dict get $design devices]
    set result [dict create]
    foreach name [dict get $spec order] {
        set entry [dict get $spec devices $name]
        # start-up devices carry no current once the reference runs
        if {$name in {MS1 MS2 MS3 MS4 MP M5 M6 M7 MCB2 MCN}} continue
        if {[dict exists $entry current]} {
            dict set result $name [expr {[dict get $entry current] * $unit}]
        } elseif {[dict exists $entry mirror]} {
            set reference [dict get $entry mirror]
            dict set result $name [expr {[dict get $devices $name ratio] * [dict get $result $reference] \
                * [output_factor $devices $tables $points $vds $name $reference]}]
        }
    }
    dict set result MCB2 [dict get $result MCB1]
    dict set result MCN [dict get $result MSN]
    set seven [expr {[dict get $result MBG] + [dict get $result M12] + [dict get $result MCN] - [dict get $result MPS]}]
    dict set result M7 $seven
    dict set result M6 [expr {$seven / [dict get $devices M7 ratio] / [output_factor $devices $tables $points $vds M7 M6]}]
    dict set result M5 [dict get $result M6]
    dict set result MP $iload
    return $result
}

# Current of a mirror output over its reference's at the reference's VGS, from their |VDS|
proc ::cumsize::ldo::output_factor {devices tables points vds name reference} {
    if {$points eq "" || ![dict exists $points $reference] || ![dict exists $vds $name]} {
        return 1.0
    }
    set entry [dict get $devices $name]
    set table [dict get $tables [dict get $entry type]]
    set vgs [dict get $points $reference vgs]
    set own [current $table [dict get $entry L] 1.0 $vgs [dict get $vds $name]]
    set theirs [current $table [dict get $entry L] 1.0 $vgs [dict get $vds $reference]]
    return [expr {$own / $theirs}]
}

# Operating points of every device at one corner and every load
proc ::cumsize::ldo::corner_points {design directory corner} {
    set name [dict get $corner name]
    set nfet [table $directory $name nfet]
    set pfet [table $directory $name pfet]
    set devices [dict get $design devices]
    set connections [dict get $design connections]
    set vin [dict get $corner vdd]
    set vref [dict get $design vref]
    set unit [unit_current $design $directory $corner]
    set resistance [resistance [dict get $design resistor_length] $corner]
    dict set design unit $name $unit
    dict set design resistance $name $resistance

    foreach iload [dict get $design iload] {
        set currents [device_currents $design $unit $iload]
        set guess [dict create]
        dict for {device id} $currents {
            dict set guess $device 0.6
        }
        dict set guess MP [expr {$vin - $vref}]

        # three passes: lookups at a first |VDS|, then at the nodes they give,
        # with each mirror's current corrected for its own |VDS|
        set points ""
        for {set pass 0} {$pass < 3} {incr pass} {
            if {$pass > 0} {
                set currents [device_currents $design $unit $iload [dict create nfet $nfet pfet $pfet] $points $guess]
            }
            set points [dict create]
            dict for {device id} $currents {
                set entry [dict get $devices $device]
                set table [expr {[dict get $entry type] eq "nfet" ? $nfet : $pfet}]
                dict set points $device [point $table [dict get $entry L] [dict get $entry W] $id [dict get $guess $device]]
            }
            set nodes [dict create GND 0.0 VIN $vin VREF $vref VR $vref SNS $vref VOUT $vref ST 0.0]
            dict set nodes VBN [dict get $points MRN1 vgs]
            dict set nodes VBP [expr {$vin - [dict get $points MRP2 vgs]}]
            dict set nodes NR [expr {$unit * $resistance}]
            dict set nodes VGH [expr {$vref - [dict get $points MHa vgs]}]
            dict set nodes VGL [expr {$vref - [dict get $points MLa vgs]}]
            dict set nodes N3 [dict get $points M3 vgs]
            dict set nodes VO1 [dict get $points M5 vgs]
            dict set nodes N6 [expr {$vin - [dict get $points M6 vgs]}]
            dict set nodes VG [expr {$vin - [dict get $points MP vgs]}]
            dict set nodes ND [dict get $nodes VG]
            dict set nodes NT [expr {$vref - [dict get $points M01 vgs]}]
            dict set nodes N03 [expr {$vin - [dict get $points M03 vgs]}]
            dict set nodes VRG [expr {$vin - [dict get $points MR vgs]}]
            dict set nodes VBC [dict get $points MCB2 vgs]
            dict set nodes SN [expr {max(0.0, [dict get $nodes VBC] - [dict get $points MCN vgs])}]
            dict for {device id} $currents {
                set terminals [dict get $connections $device]
                set vds [expr {abs([dict get $nodes [dict get $terminals D]] - [dict get $nodes [dict get $terminals S]])}]
                dict set guess $device [expr {max($vds, 0.05)}]
            }
        }
        dict for {device point} $points {
            set vds [dict get $guess $device]
            dict set point vds $vds
            dict set point margin [expr {$vds - [dict get $point vdsat]}]
            dict set design points $name $iload $device $point
        }
        dict set design nodes $name $iload $nodes
    }
    return $design
}

# Small-signal model of the open loop, broken at SNS
#
# The nodes are VR, VRG (the VREF buffer), VGH, VGL (the common-gate gates),
# N3, VO1, N6, VG, ND and VOUT; VIN and the bias lines are AC ground. VR is
# kept, because above the buffer's bandwidth the common-gate currents move
# it. VOUT carries the input conductance of the sense pin, gm(MHb) + gm(MLa),
# which the loop sees there when SNS is tied to it. The pass device's
# gate-drain capacitance is taken as a fifth of its Cgg. SN carries the slew
# branch: CCN from SNS and MCN, common-gate on the held VBC, into VG, with the
# lead capacitor CD2 from SNS to VG beside it. VBC is AC ground behind CBC.
proc ::cumsize::ldo::model {design corner iload cload {gm3_scale 1.0}} {
    set p [dict get $design points $corner $iload]
    set devices [dict get $design devices]
    set capacitors [dict get $design capacitors]
    set resistance [expr {[resistance [dict get $design rd_length] [corner_record $design $corner]]}]
    foreach name [dict keys $p] {
        set gm($name) [dict get $p $name gm]
        set gds($name) [dict get $p $name gds]
        set cgg($name) [dict get $p $name cgg]
    }
    set k12 [expr {[dict get $devices M12 ratio] * $gm3_scale}]
    set gm12 [expr {$gm(M3) * $k12}]
    set cgd [expr {0.2 * $cgg(MP)}]
    set elements [list \
        [list gm VRG 0 VR 0 $gm(M02)] [list g VRG 0 [expr {$gds(M01) + $gds(M04)}]] \
        [list gm VR 0 0 VRG $gm(MR)] [list g VR 0 $gds(MR)] \
        [list c VRG VR [dict get $capacitors CB]] [list c VR 0 [expr {[dict get $capacitors CR] + $cgg(M02)}]] \
        [list c VRG 0 $cgg(MR)] \
        [list gm VGH VR VR VGH $gm(MHa)] [list g VGH VR $gds(MHa)] [list g VGH 0 $gds(MBH)] \
        [list c VGH VR $cgg(MHa)] [list c VGH SNS $cgg(MHb)] \
        [list gm VO1 0 SNS VGH $gm(MHb)] [list g VO1 SNS $gds(MHb)] \
        [list gm VGL SNS SNS VGL $gm(MLa)] [list g VGL SNS $gds(MLa)] [list g VGL 0 $gds(MBL)] \
        [list c VGL SNS [expr {$cgg(MLa) + [dict get $capacitors CF]}]] [list c VGL VR $cgg(MLb)] \
        [list gm N3 VR VR VGL $gm(MLb)] [list g N3 VR $gds(MLb)] [list g N3 0 [expr {$gm(M3) + $gds(M3)}]] \
        [list c N3 0 [expr {$cgg(M3) + $cgg(M4) + $cgg(M3) * $k12}]] \
        [list gm 0 VO1 N3 0 $gm(M4)] [list g VO1 0 $gds(M4)] \
        [list c VOUT VO1 [dict get $capacitors CM]] [list c VO1 0 $cgg(M5)] \
        [list gm 0 N6 VO1 0 $gm(M5)] [list g N6 0 [expr {$gds(M5) + $gm(M6) + $gds(M6)}]] \
        [list c N6 0 [expr {$cgg(M6) + $cgg(M7)}]] \
        [list gm VG 0 0 N6 $gm(M7)] [list g VG 0 [expr {$gds(M7) + $gds(MBG) + $gds(M12) * $gm3_scale}]] \
        [list gm 0 VG N3 0 $gm12] \
        [list g VG ND [expr {1.0 / $resistance}]] [list c ND 0 [dict get $capacitors CD]] \
        [list g VG 0 $gds(MPS)] \
        [list c SNS SN [dict get $capacitors CCN]] [list c SN 0 $cgg(MCN)] \
        [list gm SN VG 0 SN $gm(MCN)] [list g VG SN $gds(MCN)] [list g SN 0 $gds(MSN)] \
        [list c VG SNS [dict get $capacitors CD2]] \
        [list gm VOUT 0 0 VG $gm(MP)] [list g VOUT 0 [expr {$gds(MP) + $gm(MHb) + $gm(MLa)}]] \
        [list c VG 0 [expr {$cgg(MP) - $cgd}]] [list c VG VOUT $cgd] \
        [list c VOUT 0 [expr {$cload + $cgg(MHb) + $cgg(MLa)}]]]
    return [::cumsize::smallsignal::model {SNS VR VRG VGH VGL N3 VO1 N6 VG ND SN VOUT} $elements]
}

proc ::cumsize::ldo::corner_record {design name} {
    foreach corner [dict get $design corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# Margins, poles and zeros of the model at one point
proc ::cumsize::ldo::loop {design corner iload cload {gm3_scale 1.0}} {
    set model [model $design $corner $iload $cload $gm3_scale]
    lassign [::cumsize::smallsignal::transfer $model SNS VOUT] numerator denominator
    set margins [::cumsize::smallsignal::margins $numerator $denominator]
    dict set margins rhp [::cumsize::smallsignal::closed_loop_rhp $numerator $denominator]
    dict set margins poles [::cumsize::smallsignal::roots $denominator]
    dict set margins zeros [::cumsize::smallsignal::roots $numerator]
    lassign [::cumsize::smallsignal::transfer $model SNS VG] gate_numerator gate_denominator
    dict set margins gate_gain [expr {abs([lindex $gate_numerator 0] / [lindex $gate_denominator 0])}]
    return $margins
}

# Published quantities of equation (1) at a corner and the lightest load
proc ::cumsize::ldo::published {design name} {
    set devices [dict get $design devices]
    set light [lindex [dict get $design iload] 0]
    set p [dict get $design points $name $light]
    set gm1 [expr {[dict get $p MHb gm] + [dict get $p MLb gm] * [dict get $devices M4 W] / [dict get $devices M3 W]}]
    set r1 [expr {1.0 / ([dict get $p MHb gds] + [dict get $p M4 gds])}]
    set gm2 [expr {[dict get $p M5 gm] * [dict get $devices M7 ratio]}]
    set r2 [expr {1.0 / ([dict get $p M7 gds] + [dict get $p MBG gds] + [dict get $p M12 gds] + [dict get $p MPS gds])}]
    set gm3 [expr {[dict get $devices M12 ratio] * [dict get $p MLb gm]}]
    set cm [dict get $design capacitors CM]
    return [dict create gm1 $gm1 gm2 $gm2 gm3 $gm3 r1 $r1 r2 $r2 c1 [dict get $p M5 cgg] c2 [dict get $p MP cgg] \
        gbw [expr {$gm1 / $cm / (2 * acos(-1))}] low [expr {$gm1 / ([dict get $p MP gm] * $r2)}] high [expr {$gm2 / 2.0}]]
}

# Every prediction at every corner
proc ::cumsize::ldo::predict {design directory} {
    set devices [dict get $design devices]
    set capacitors [dict get $design capacitors]
    set light [lindex [dict get $design iload] 0]
    set heavy [lindex [dict get $design iload] end]
    set vref [dict get $design vref]

    # the window first, with gmp at the lightest load, so that a refusal costs no loop
    set window_errors {}
    foreach corner [dict get $design corners] {
        set name [dict get $corner name]
        set published [published $design $name]
        dict set design predictions $name published $published
        dict set design predictions $name window [dict create low [dict get $published low] \
            high [dict get $published high] gm3 [dict get $published gm3]]
        if {[catch {check_window [dict get $published gm3] [dict get $published low] [dict get $published high] $name} message]} {
            lappend window_errors $message
        }
    }
    if {[llength $window_errors] > 0} {
        error [join $window_errors \n]
    }

    foreach corner [dict get $design corners] {
        set name [dict get $corner name]
        set vin [dict get $corner vdd]
        set p [dict get $design points $name $light]
        set published [dict get $design predictions $name published]
        foreach key {gm1 gm2 gm3 r1 r2 c2} {
            set $key [dict get $published $key]
        }
        set cm [dict get $capacitors CM]

        # quiescent current: every source on VIN or on the sense pin but the pass device
        set iq 0.0
        dict for {device terminals} [dict get $design connections] {
            if {![dict exists $terminals S] || $device eq "MP" || ![dict exists $p $device]} continue
            if {[dict get $terminals S] in {VIN SNS}} {
                set iq [expr {$iq + [dict get $p $device id]}]
            }
        }
        dict set design predictions $name iq $iq

        foreach iload [dict get $design iload] {
            set q [dict get $design points $name $iload]
            set gmp [dict get $q MP gm]
            set rl [expr {1.0 / ([dict get $q MP gds] + [dict get $q MHb gm] + [dict get $q MLa gm])}]
            set adc [expr {($gm3 + $gm1 * $gm2 * $r1) * $gmp * $r2 * $rl}]
            dict set published load $iload [dict create gmp $gmp rl $rl adc $adc \
                p1 [expr {1.0 / ($gm2 * $gmp * $r1 * $r2 * $rl * $cm)}] \
                z1 [expr {1.0 / ($cm * ($gm3 / ($gm1 * $gm2) - 1.0 / ($gmp * $gm2 * $r2)))}] \
                z2 [expr {-$gmp / $c2}]]
            foreach cload [dict get $design cload] {
                set w0 [expr {sqrt($gm2 * $gmp / ($c2 * $cload))}]
                set tl [expr {$rl * $cload}]
                set t1 [expr {$r1 * $cm}]
                set result [loop $design $name $iload $cload]
                dict set result w0 $w0
                dict set result q1 [expr {$w0 * $tl * $t1 / ($tl + $t1)}]
                dict set result q4 [expr {$w0 * ($tl + $t1)}]
                dict set result gbw_rl_cl [expr {$gm1 / $cm * $rl * $cload}]
                dict set design predictions $name loop $iload $cload $result
            }
        }
        dict set design predictions $name published $published

        # load regulation: dVOUT = dVG / A(SNS to VG), averaged over the ends of the swing
        set swing [expr {[dict get $design nodes $name $light VG] - [dict get $design nodes $name $heavy VG]}]
        set cload [lindex [dict get $design cload] 0]
        set gain_light [dict get $design predictions $name loop $light $cload gate_gain]
        set gain_heavy [dict get $design predictions $name loop $heavy $cload gate_gain]
        set gain [expr {2.0 / (1.0 / $gain_light + 1.0 / $gain_heavy)}]
        dict set design predictions $name regulation [dict create swing $swing gain $gain \
            gain_light $gain_light gain_heavy $gain_heavy \
            uv_ma [expr {$swing / $gain / (($heavy - $light) * 1e3) * 1e6}]]

        # dropout at W and W/2
        set floor [gate_floor $design $directory $corner]
        set width [dict get $devices MP W]
        dict set design predictions $name dropout [dict create floor $floor \
            full [dropout $design $directory $corner $width $floor] \
            half [dropout $design $directory $corner [expr {$width / 2.0}] $floor]]

        # peak gate currents and load-step excursions
        set thermal [expr {8.617e-5 * ([dict get $corner temp] + 273.15)}]
        foreach {device weak} {MP 0 MCN 1 MSN 1} {
            set entry [dict get $devices $device]
            dict set design laws $name $device [law [table $directory $name [dict get $entry type]] [dict get $entry L] \
                [expr {$weak ? $thermal : ""}]]
        }
        dict set design predictions $name linear_drive [linear_drive $design $directory $corner]
        dict set design predictions $name step [step $design $directory $corner]

        # mismatch
        dict set design predictions $name sigma [sigma $design $name $gm1]

        # pull-up of VG at the lightest load: M7 must lift VG within 150 mV of VIN
        set reach [expr {$vin - [dict get $p M7 vdsat]}]
        set needed [dict get $design nodes $name $light VG]
        dict set design predictions $name pullup [dict create reach $reach needed $needed \
            from_vin [expr {$vin - $reach}] margin [expr {0.15 - ($vin - $reach)}] vsg [expr {$vin - $needed}]]
    }
    # gm3 bound that 45 deg sets at the lightest load, at tt and ss_cold
    foreach name {tt ss_cold} {
        dict set design predictions $name gm3_bound [gm3_bound $design $name]
    }
    return [width_sweep $design $directory]
}

# Undershoot against dropout over the pass width, and against added capacitance on VG
#
# Both are read at the smallest load capacitance, at tt and at the hot corner
# with the largest predicted undershoot. Dropout is read at the corner that
# sized the pass device, with its gate floor.
proc ::cumsize::ldo::width_sweep {design directory} {
    set cload [lindex [dict get $design cload] 0]
    set records {}
    foreach corner [dict get $design corners] {
        if {[dict get $corner temp] > 27} {
            set name [dict get $corner name]
            lappend records [dict create corner $name undershoot [dict get $design predictions $name step undershoot $cload]]
        }
    }
    set hot [dict get [greatest $records undershoot] corner]
    set binding [dict get [greatest [dict get $design pass_records] width] corner]
    set floor [dict get $design predictions $binding dropout floor]
    set width [dict get $design devices MP W]
    set widths [lsort -real -unique [list 400.0 500.0 600.0 700.0 1000.0 [expr {double($width)}]]]
    set rows {}
    foreach value $widths {
        set row [dict create width $value dropout [dropout $design $directory [corner_record $design $binding] $value $floor]]
        foreach name [list tt $hot] {
            dict set row $name [dict get [excursion $design $directory [corner_record $design $name] undershoot $cload -width $value] worst]
        }
        lappend rows $row
    }
    set extra 0.1e-12
    set base [dict get $design predictions $hot step undershoot $cload]
    set loaded [dict get [excursion $design $directory [corner_record $design $hot] undershoot $cload -extra $extra] worst]
    dict set design predictions sweep [dict create hot $hot binding $binding cload $cload rows $rows \
        extra $extra base $base loaded $loaded]
    return $design
}

# Largest gm3 scale that keeps 45 deg, 6 dB and no right-half-plane pole at the lightest load
proc ::cumsize::ldo::gm3_bound {design name} {
    set light [lindex [dict get $design iload] 0]
    set good 1.0
    set scale 1.0
    set bad ""
    while {$scale < 1024} {
        set scale [expr {$scale * 2}]
        if {![holds $design $name $light $scale]} {
            set bad $scale
            break
        }
        set good $scale
    }
    if {$bad eq ""} {
        return [dict create scale "" gm3 ""]
    }
    for {set i 0} {$i < 12} {incr i} {
        set middle [expr {sqrt($good * $bad)}]
        if {[holds $design $name $light $middle]} {set good $middle} else {set bad $middle}
    }
    set gm3 [dict get $design predictions $name window gm3]
    return [dict create scale $good gm3 [expr {$gm3 * $good}]]
}

proc ::cumsize::ldo::holds {design name iload scale} {
    foreach cload [dict get $design cload] {
        set result [loop $design $name $iload $cload $scale]
        if {[dict get $result phase_margin] < 45 || [dict get $result gain_margin] < 6 || [dict get $result rhp] > 0} {
            return 0
        }
    }
    return 1
}

# Drain-current law of one length, as a grid of ID/W over |VGS| and |VDS|
#
# Below the lowest |VDS| column the current falls in proportion to |VDS|, or
# with a thermal voltage given, as 1 - exp(-|VDS|/Ut), which suits the weakly
# inverted sinks of the slew branch that idle near 60 mV.
proc ::cumsize::ldo::law {table length {thermal ""}} {
    set columns [lsort -real [dict get $table header vds]]
    set grid {}
    foreach vds $columns {
        lappend grid [lmap row [::cumsize::table::sweep $table $length $vds] {expr {log(max([lindex $row 1], 1e-30))}}]
    }
    set first [::cumsize::table::sweep $table $length [lindex $columns 0]]
    set start [lindex $first 0 0]
    set pitch [expr {([lindex $first end 0] - $start) / ([llength $first] - 1)}]

    # refuse a sweep whose |VGS| steps are uneven, because lookups index the grid
    foreach vds $columns {
        set sweep [::cumsize::table::sweep $table $length $vds]
        if {[llength $sweep] != [llength $first]} {
            error "[dict get $table path]: the sweep at L=$length |VDS|=$vds has [llength $sweep] rows, not [llength $first]"
        }
        set i 0
        foreach row $sweep {
            if {abs([lindex $row 0] - ($start + $i * $pitch)) > 1e-6} {
                error "[dict get $table path]: |VGS| steps are uneven at L=$length |VDS|=$vds, row [expr {$i + 1}]"
            }
            incr i
        }
    }
    return [dict create vds $columns start $start pitch $pitch count [llength $first] grid $grid thermal $thermal]
}

# Drain current of a width from a law, like current but without a search
proc ::cumsize::ldo::law_current {law width vgs vds} {
    set position [expr {([dict get $law start] > $vgs ? 0.0 : ($vgs - [dict get $law start]) / [dict get $law pitch])}]
    set index [expr {min(int($position), [dict get $law count] - 2)}]
    set fraction [expr {min(1.0, $position - $index)}]
    set columns [dict get $law vds]
    set grid [dict get $law grid]
    set column 0
    while {$column < [llength $columns] - 2 && $vds > [lindex $columns [expr {$column + 1}]]} {
        incr column
    }
    set values {}
    foreach c [list $column [expr {$column + 1}]] {
        set a [lindex $grid $c $index]
        set b [lindex $grid $c [expr {$index + 1}]]
        lappend values [expr {exp($a + $fraction * ($b - $a))}]
    }
    lassign $values low high
    lassign [lrange $columns $column [expr {$column + 1}]] from to
    if {$vds <= $from} {
        set thermal [dict get $law thermal]
        if {$thermal eq ""} {
            return [expr {$width * $low * max($vds, 0.0) / $from}]
        }
        return [expr {$width * $low * (1 - exp(-max($vds, 0.0) / $thermal)) / (1 - exp(-$from / $thermal))}]
    }
    return [expr {$width * ($low + (min($vds, $to) - $from) / ($to - $from) * ($high - $low))}]
}

# Gate-drive increments of the linear path over the output excursion
#
# A fast excursion of VOUT moves VO1 by about as much through CM, and VGL
# follows SNS through CF and the diode MLa. A fall raises M12, which mirrors
# the surge of MLb, and lowers M7; a rise does the opposite. The increment is
# listed every 25 mV up to 300 mV.
proc ::cumsize::ldo::linear_drive {design directory corner} {
    set name [dict get $corner name]
    set nfet [table $directory $name nfet]
    set pfet [table $directory $name pfet]
    set devices [dict get $design devices]
    set light [lindex [dict get $design iload] 0]
    set heavy [lindex [dict get $design iload] end]
    set result [dict create]
    foreach {direction iload} [list down $light up $heavy] {
        set p [dict get $design points $name $iload]
        set sign [expr {$direction eq "down" ? 1 : -1}]
        set values {}
        for {set i 0} {$i <= 12} {incr i} {
            set excursion [expr {0.025 * $i}]
            set lb [current $pfet [dict get $devices MLb L] [dict get $devices MLb W] \
                [expr {max(0.0, [dict get $p MLb vgs] + $excursion * $sign)}] [dict get $p MLb vds]]
            set five [current $nfet [dict get $devices M5 L] [dict get $devices M5 W] \
                [expr {max(0.0, [dict get $p M5 vgs] - $excursion * $sign)}] [dict get $p M5 vds]]
            set seven [expr {$five * [dict get $devices M7 ratio]}]
            set twelve [expr {$lb * [dict get $devices M12 ratio]}]
            set change [expr {($twelve - [dict get $p M12 id]) - ($seven - [dict get $p M7 id])}]
            lappend values [expr {max(0.0, $sign * $change)}]
        }
        dict set result $direction $values
    }
    return $result
}

# Excursion of VOUT through one load ramp, by charge integration
#
# VOUT, VG, SN and the node between CD and RD are stepped through the 200 ns
# ramp. MCN follows its table law on the held VBC, with CCN coupling the fall
# of VOUT onto SN and MSN sinking from it; the linear path adds its increment
# at the excursion reached, held beyond 300 mV. The pass device's
# own mismatch to the table at the start is taken out. Options: -width of the
# pass device and -extra capacitance on VG.
proc ::cumsize::ldo::excursion {design directory corner kind cload args} {
    set options [dict merge [dict create -width [dict get $design devices MP W] -extra 0.0] $args]
    set name [dict get $corner name]
    set devices [dict get $design devices]
    set capacitors [dict get $design capacitors]
    set light [lindex [dict get $design iload] 0]
    set heavy [lindex [dict get $design iload] end]
    set vin [dict get $corner vdd]
    set vref [dict get $design vref]
    set width [dict get $options -width]
    if {![dict exists $design laws $name]} {
        error "no device laws at $name"
    }
    set laws [dict get $design laws $name]
    set pass [dict get $laws MP]
    set top [dict get $laws MCN]
    set bottom [dict get $laws MSN]
    set p [dict get $design points $name $light]
    set vbc [dict get $design nodes $name $light VBC]
    set vbn [dict get $design nodes $name $light VBN]
    set drive [dict get $design predictions $name linear_drive]
    lassign [expr {$kind eq "undershoot" ? [list $light $heavy -1 down] : [list $heavy $light 1 up]}] from to sign direction
    set linear [dict get $drive $direction]

    # start from the pass device's gate at the first load
    #
    # VOUT is stepped backward in time against the pass device's output
    # conductance, whose time constant in triode is shorter than the step.
    set low 0.0
    set high 1.8
    for {set i 0} {$i < 40} {incr i} {
        set vsg [expr {($low + $high) / 2}]
        if {[law_current $pass $width $vsg [expr {$vin - $vref}]] > $from} {set high $vsg} else {set low $vsg}
    }
    set vg [expr {$vin - $high}]
    set offset [expr {[law_current $pass $width $high [expr {$vin - $vref}]] - $from}]

    # SN where MCN and MSN carry the same current
    set low 0.0
    set high $vg
    for {set i 0} {$i < 40} {incr i} {
        set sn [expr {($low + $high) / 2}]
        if {[law_current $top [dict get $devices MCN W] [expr {$vbc - $sn}] [expr {$vg - $sn}]] \
                > [law_current $bottom [dict get $devices MSN W] $vbn $sn]} {set low $sn} else {set high $sn}
    }
    set idle [law_current $bottom [dict get $devices MSN W] $vbn $sn]

    # gate and branch capacitances, scaled with the pass width
    set cgg [expr {[dict get $p MP cgg] * $width / [dict get $devices MP W]}]
    set cd2 [dict get $capacitors CD2]
    set ccn [dict get $capacitors CCN]
    set gate [expr {$cgg + $cd2 + [dict get $options -extra]}]
    set coupling [expr {0.2 * $cgg + $cd2}]
    set branch [expr {$ccn + [dict get $p MCN cgg]}]
    set cd [dict get $capacitors CD]
    set rd [resistance [dict get $design rd_length] $corner]

    set vout $vref
    set nd $vin
    set worst 0.0
    set peak 0.0
    set dt 0.5e-9
    for {set step 0} {$step < 8000} {incr step} {
        set t [expr {$step * $dt}]
        set load [expr {$from + ($to - $from) * min(1.0, $t / 200e-9)}]
        set vsg [expr {min(1.8, max(0.0, $vin - $vg))}]
        set ipass [expr {[law_current $pass $width $vsg [expr {max(0.0, $vin - $vout)}]] - $offset}]
        set slope [expr {([law_current $pass $width $vsg [expr {max(0.0, $vin - $vout + 1e-3)}]] - $offset - $ipass) / 1e-3}]
        set error [expr {$sign * ($vout - $vref)}]
        set worst [expr {max($worst, $error)}]
        set mcn [law_current $top [dict get $devices MCN W] [expr {max(0.0, $vbc - $sn)}] [expr {max(0.0, $vg - $sn)}]]
        set msn [law_current $bottom [dict get $devices MSN W] $vbn [expr {max(0.0, $sn)}]]
        set position [expr {max(0.0, min(11.999, $error / 0.025))}]
        set index [expr {int($position)}]
        set push [expr {[lindex $linear $index] + ($position - $index) * ([lindex $linear [expr {$index + 1}]] - [lindex $linear $index])}]
        set pull [expr {$mcn - $idle - $sign * $push}]
        set peak [expr {max($peak, -$sign * $pull)}]
        set rdcurrent [expr {($nd - $vin) / $rd}]
        set dvout [expr {($ipass - $load) * $dt / ($cload + $slope * $dt)}]
        set dvg [expr {($coupling * $dvout - ($pull + $rdcurrent) * $dt) / $gate}]
        set dsn [expr {($ccn * $dvout + ($mcn - $msn) * $dt) / $branch}]
        set vout [expr {$vout + $dvout}]
        set vg [expr {min($vin, max(0.0, $vg + $dvg))}]
        set sn [expr {max(-0.2, $sn + $dsn)}]
        set nd [expr {$nd + $dvg - $rdcurrent * $dt / $cd}]
        if {$t > 200e-9 && $error < 0.5 * $worst} break
    }
    return [dict create worst $worst peak $peak idle $idle]
}

# Load-step predictions at one corner: idle current, peak gate drive and excursions
proc ::cumsize::ldo::step {design directory corner} {
    set result [dict create]
    foreach cload [dict get $design cload] {
        foreach kind {undershoot overshoot} {
            set run [excursion $design $directory $corner $kind $cload]
            dict set result $kind $cload [dict get $run worst]
            set key [expr {$kind eq "undershoot" ? "pull_down" : "pull_up"}]
            if {![dict exists $result $key] || [dict get $run peak] > [dict get $result $key]} {
                dict set result $key [dict get $run peak]
            }
            dict set result idle [dict get $run idle]
        }
    }
    return $result
}

# Offset of VOUT from the kit's threshold mismatch, pair by pair
proc ::cumsize::ldo::sigma {design name gm1} {
    variable mismatch
    set devices [dict get $design devices]
    set p [dict get $design points $name [lindex [dict get $design iload] 0]]
    set parts [dict create]
    foreach {label first second weight} [list \
            "MHa, MHb" MHa MHb [expr {[dict get $p MHb gm] / $gm1}] \
            "MLa, MLb" MLa MLb [expr {[dict get $p MLb gm] / $gm1}] \
            "M01, M02" M01 M02 1.0] {
        set one [dict get $devices $first]
        set coefficient [dict get $mismatch [dict get $one type]]
        set sigma [expr {sqrt(2.0) * $coefficient / sqrt([dict get $one W] * [dict get $one L])}]
        dict set parts $label [expr {$sigma * $weight}]
    }

    # current mismatch of mirrors and sinks, referred through the stage's gm
    foreach {label first gm} [list \
            "M3, M4" M3 $gm1 \
            "MBH, MRN1" MBH $gm1 \
            "MBL, MRN1" MBL $gm1 \
            "M03, M04" M03 [dict get $p M01 gm]] {
        set one [dict get $devices $first]
        set coefficient [dict get $mismatch [dict get $one type]]
        set sigma [expr {sqrt(2.0) * $coefficient / sqrt([dict get $one W] * [dict get $one L])}]
        dict set parts $label [expr {[dict get $p $first gm] * $sigma / $gm}]
    }
    set total 0.0
    dict for {label value} $parts {
        set total [expr {$total + $value * $value}]
    }
    return [dict create total [expr {sqrt($total)}] parts $parts]
}

# Side and count of square cap_mim_m3_1 units for a capacitance, with the kit symbol's fringe term
#
# The kit's Magic generator draws no side over 30 um, so a larger capacitor is
# split into the fewest equal units that fit, written as MF on one instance.
proc ::cumsize::ldo::mim_array {capacitance} {
    set largest [expr {2e-15 * 30 * 30 + 0.76e-15 * 30}]
    set count [expr {int(ceil($capacitance / $largest - 1e-9))}]
    if {$count < 1} {set count 1}
    set unit [expr {$capacitance / $count}]
    set side [expr {sqrt($unit / 2e-15)}]
    for {set i 0} {$i < 20} {incr i} {
        set side [expr {sqrt(($unit - 4 * $side * 0.38e-15 / 2) / 2e-15)}]
    }
    return [list [format %.2f $side] $count]
}

# Write sizes into the schematic through xschem
proc ::cumsize::ldo::write_schematic {design input output} {
    set changes [dict create]
    dict for {name device} [dict get $design devices] {
        dict set changes $name [dict create W [dict get $device W] L [dict get $device L] nf [dict get $device nf]]
    }
    dict for {name capacitance} [dict get $design capacitors] {
        lassign [mim_array $capacitance] side count
        dict set changes $name [dict create W $side L $side MF $count]
    }
    dict set changes RREF [dict create L [dict get $design resistor_length]]
    dict set changes RD [dict create L [dict get $design rd_length]]
    file mkdir [file dirname $output]
    set temporary $output.sizing.sch
    ::cumsize::xschem::set_properties $input $temporary $changes
    file rename -force $temporary $output
}

# Machine-readable predictions for the prediction check
#
# One row a corner, load and load capacitance; poles and zeros in rad/s as
# re:im pairs, the lowest complex pair's w0 and Q, and the corner's regulation,
# peak gate currents, sigma(VOUT), quiescent current at the lightest load and
# unit current of the reference on every row of that corner.
proc ::cumsize::ldo::prediction_table {design} {
    set text "# predictions of cumsize size ldo\ncorner\tiload\tcload\tunity_hz\tgbw_published_hz\tpm_deg\tgain_margin_db\tgain_db\tq_eq1\tq_eq4\tpair_w0\tpair_q\tload_reg_uv_ma\tpull_down_ua\tpull_up_ua\tbranch_idle_ua\tundershoot_mv\tovershoot_mv\tsigma_mv\tiq_ua\tunit_na\tcrossings\tpoles\tzeros\n"
    foreach corner [dict get $design corners] {
        set name [dict get $corner name]
        set p [dict get $design predictions $name]
        foreach iload [dict get $design iload] {
            foreach cload [dict get $design cload] {
                set r [dict get $p loop $iload $cload]
                set w0 ""
                set q ""
                foreach pole [dict get $r poles] {
                    lassign $pole re im
                    if {$im > 0 && ($w0 eq "" || hypot($re, $im) < $w0)} {
                        set w0 [expr {hypot($re, $im)}]
                        set q [expr {$w0 / (-2.0 * $re)}]
                    }
                }
                set poles [join [lmap z [dict get $r poles] {format %.6g:%.6g {*}$z}] " "]
                set zeros [join [lmap z [dict get $r zeros] {format %.6g:%.6g {*}$z}] " "]
                set crossings [join [lmap c [dict get $r crossings] {format %.6g:%.4f:%s {*}$c}] " "]
                append text [format "%s\t%g\t%g\t%.6g\t%.6g\t%.4f\t%.4f\t%.4f\t%.6g\t%.6g\t%s\t%s\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.4g\t%.6g\t%.6g\t%s\t%s\t%s\n" \
                    $name $iload $cload [dict get $r unity_hz] [dict get $p published gbw] [dict get $r phase_margin] \
                    [dict get $r gain_margin] [dict get $r dc_gain_db] [dict get $r q1] [dict get $r q4] \
                    [expr {$w0 eq "" ? "none" : [format %.6g $w0]}] [expr {$q eq "" ? "none" : [format %.6g $q]}] \
                    [dict get $p regulation uv_ma] [expr {[dict get $p step pull_down] * 1e6}] \
                    [expr {[dict get $p step pull_up] * 1e6}] [expr {[dict get $p step idle] * 1e6}] \
                    [expr {[dict get $p step undershoot $cload] * 1e3}] [expr {[dict get $p step overshoot $cload] * 1e3}] \
                    [expr {[dict get $p sigma total] * 1e3}] \
                    [expr {[dict get $p iq] * 1e6}] [expr {[dict get $design unit $name] * 1e9}] $crossings $poles $zeros]
            }
        }
    }
    return $text
}

# Machine-readable operating points for the second simulation
proc ::cumsize::ldo::operating_points {design} {
    set text "# operating points predicted by cumsize size ldo\ncorner\tiload\tdevice\tid\tgm\tvgs\tvds\tmargin\n"
    dict for {corner loads} [dict get $design points] {
        dict for {iload devices} $loads {
            dict for {device point} $devices {
                append text [format "%s\t%g\t%s\t%.6g\t%.6g\t%.4f\t%.4f\t%.4f\n" $corner $iload $device \
                    [dict get $point id] [dict get $point gm] [dict get $point vgs] [dict get $point vds] [dict get $point margin]]
            }
        }
    }
    return $text
}

# Markdown report of the sizing
proc ::cumsize::ldo::report {design} {
    set devices [dict get $design devices]
    set corners [lmap corner [dict get $design corners] {dict get $corner name}]
    set light [lindex [dict get $design iload] 0]
    set heavy [lindex [dict get $design iload] end]
    set pi2 [expr {2 * acos(-1)}]
    set spec [dict get $design spec]
    set text "# LDO sizing report\n\n"
    append text "Generated by `cumsize size ldo` from the spec, the gm/ID tables and `signoff/ldo.limits.toml`; do not edit. "
    append text "Every figure is a prediction of the sizer's own equations and tables, not a simulation.\n\n"

    # predicted misses first
    append text [misses $design]

    # devices
    append text "## Devices\n\n| Device | Type | W (um) | L (um) | nf | gm/ID at tt (1/V) | ID at tt, 50 uA (uA) |\n|---|---|---|---|---|---|---|\n"
    set p [dict get $design points tt $light]
    dict for {name device} $devices {
        if {[dict exists $p $name]} {
            set gmid [format %.1f [dict get $p $name gmid]]
            set id [format %.4g [expr {[dict get $p $name id] * 1e6}]]
        } else {
            set gmid "off"
            set id "0"
        }
        append text "| $name | [dict get $device type] | [dict get $device W] | [dict get $device L] | [dict get $device nf] | $gmid | $id |\n"
    }
    append text "\n| Passive | Value | Drawn |\n|---|---|---|\n"
    set area 0.0
    dict for {name capacitance} [dict get $design capacitors] {
        lassign [mim_array $capacitance] side count
        set area [expr {$area + $count * $side * $side}]
        append text [format "| %s | %.3g pF | cap_mim_m3_1 %s x %s um x %s um (%.0f um2) |\n" $name [expr {$capacitance * 1e12}] $count $side $side [expr {$count * $side * $side}]]
    }
    append text [format "| RREF | %.4g Mohm at tt | res_xhigh_po_0p35, L = %s um |\n" [expr {[dict get $design resistance tt] * 1e-6}] [dict get $design resistor_length]]
    append text [format "| RD | %.4g kohm at tt | res_xhigh_po_0p35, L = %s um |\n\n" \
        [expr {[resistance [dict get $design rd_length] [corner_record $design tt]] * 1e-3}] [dict get $design rd_length]]
    lassign [mim_array [dict get $design capacitors CM]] side count
    append text [format "CM is %.3g pF in %.0f um2. All capacitors together take %.0f um2.\n\n" \
        [expr {[dict get $design capacitors CM] * 1e12}] [expr {$count * $side * $side}] $area]

    # bias and quiescent current
    append text "## Bias and quiescent current\n\n| Corner | Unit current (nA) | RREF (Mohm) | IQ at [engineering $light A] (uA) |\n|---|---|---|---|\n"
    foreach name $corners {
        append text [format "| %s | %.1f | %.3f | %.2f |\n" $name [expr {[dict get $design unit $name] * 1e9}] \
            [expr {[dict get $design resistance $name] * 1e-6}] [expr {[dict get $design predictions $name iq] * 1e6}]]
    }

    # pass device and dropout
    append text "\n## Pass device and dropout\n\n"
    append text [format "MP is W = %s um in %d fingers of %s um, L = %s um, the least width that meets %.0f mV of dropout (%.0f%% margin) at every corner.\n\n" \
        [dict get $devices MP W] [dict get $devices MP nf] [choice $spec pass_finger] [dict get $devices MP L] \
        [expr {[dict get $design pass_target] * 1e3}] [expr {[choice $spec pass_margin] * 100}]]
    append text "| Corner | Width needed (um) | Gate floor (mV) | Dropout at W (mV) | Dropout at W/2 (mV) |\n|---|---|---|---|---|\n"
    foreach record [dict get $design pass_records] {
        set name [dict get $record corner]
        set d [dict get $design predictions $name dropout]
        append text [format "| %s | %.0f | %.0f | %.1f | %.1f |\n" $name [dict get $record width] [expr {[dict get $d floor] * 1e3}] \
            [expr {[dict get $d full] * 1e3}] [expr {[dict get $d half] * 1e3}]]
    }

    # loop
    append text "\n## Loop\n\n"
    append text "GBW is gm1/CM by equation (2). The margins come from the small-signal model of VR, VRG, VGH, VGL, N3, VO1, N6, VG, ND, SN and VOUT with every transconductance, CM, the gate damping RD and CD, the slew branch (CCN, MCN and the lead capacitor CD2) and the sense pin's load on VOUT. The phase margin is the least over every unity-gain crossing, the gain margin the least over every -180 deg crossing, and RHP counts closed-loop poles in the right half-plane. The loop can cross unity more than once, because the branch and CD2 lift the gain again at a few MHz, so every crossing is listed. Unity is the first crossing downward.\n\n"
    append text "The window gm1/(gmp·R2) < gm3 < gm2/2 holds gm3 of the DC path, M12. CCN blocks DC, so the slew branch adds no DC transconductance and stays out of the window.\n\n"
    append text "| Corner | gm1 (uS) | gm2 (uS) | gm3 (uS) | R1 (Mohm) | R2 (Mohm) | C2 (pF) | GBW = gm1/CM (kHz) | Window low (uS) | Window high (uS) | gm3 bound at [engineering $light A] (uS) |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach name $corners {
        set pub [dict get $design predictions $name published]
        set window [dict get $design predictions $name window]
        set bound "-"
        if {[dict exists $design predictions $name gm3_bound]} {
            set value [dict get $design predictions $name gm3_bound gm3]
            set bound [expr {$value eq "" ? "none below 1024 gm3" : [format %.3g [expr {$value * 1e6}]]}]
        }
        append text [format "| %s | %.3g | %.3g | %.3g | %.3g | %.3g | %.3g | %.1f | %.3g | %.3g | %s |\n" $name \
            [expr {[dict get $pub gm1] * 1e6}] [expr {[dict get $pub gm2] * 1e6}] [expr {[dict get $pub gm3] * 1e6}] \
            [expr {[dict get $pub r1] * 1e-6}] [expr {[dict get $pub r2] * 1e-6}] [expr {[dict get $pub c2] * 1e12}] \
            [expr {[dict get $pub gbw] * 1e-3}] [expr {[dict get $window low] * 1e6}] [expr {[dict get $window high] * 1e6}] $bound]
    }
    append text "\n| Corner | Load | CL | Unity (kHz) | Crossings, kHz (margin, deg) | PM (deg) | GM (dB) | RHP | GBW*RL*CL | Q (eq. 1) | Q (eq. 4) | Zeros, published (rad/s) | Zeros, model (rad/s) |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach name $corners {
        set pub [dict get $design predictions $name published]
        foreach iload [dict get $design iload] {
            foreach cload [dict get $design cload] {
                set r [dict get $design predictions $name loop $iload $cload]
                set load [dict get $pub load $iload]
                set zeros [join [lmap z [dict get $r zeros] {format_complex $z}] ", "]
                set crossings [join [lmap c [dict get $r crossings] {
                    format "%.4g %s (%.1f)" [expr {[lindex $c 0] * 1e-3}] [lindex $c 2] [lindex $c 1]}] ", "]
                append text [format "| %s | %s | %s | %.1f | %s | %.1f | %.1f%s | %d | %.3g | %.3g | %.3g | %s, %s | %s |\n" \
                    $name [engineering $iload A] [engineering $cload F] [expr {[dict get $r unity_hz] * 1e-3}] $crossings \
                    [dict get $r phase_margin] [dict get $r gain_margin] [expr {[dict get $r gain_at_top] ? " (at 10 GHz)" : ""}] \
                    [dict get $r rhp] [dict get $r gbw_rl_cl] [dict get $r q1] [dict get $r q4] \
                    [format %.3g [dict get $load z1]] [format %.3g [dict get $load z2]] $zeros]
            }
        }
    }
    append text "\n| Corner | Least phase margin (deg) | at | Least gain margin (dB) | at |\n|---|---|---|---|---|\n"
    foreach name $corners {
        set records {}
        foreach iload [dict get $design iload] {
            foreach cload [dict get $design cload] {
                set r [dict get $design predictions $name loop $iload $cload]
                lappend records [dict create pm [dict get $r phase_margin] gm [dict get $r gain_margin] \
                    at "[engineering $iload A], [engineering $cload F]"]
            }
        }
        set pm [worst $records pm]
        set gm [worst $records gm]
        append text [format "| %s | %.1f | %s | %.1f | %s |\n" $name [dict get $pm pm] [dict get $pm at] [dict get $gm gm] [dict get $gm at]]
    }
    set q10 [dict get $design predictions tt loop $light [lindex [dict get $design cload] 0]]
    set q100 [dict get $design predictions tt loop $light [lindex [dict get $design cload] end]]
    append text [format "\nThe low-load condition Q < 0.5 at %s and tt reads %.3g (10 pF) and %.3g (100 pF) by equation (1), and %.3g and %.3g by equation (4), so it is %s. Stability is judged by the margins and the closed-loop poles above.\n" \
        [engineering $light A] [dict get $q10 q1] [dict get $q100 q1] [dict get $q10 q4] [dict get $q100 q4] \
        [expr {max([dict get $q10 q1], [dict get $q100 q1]) < 0.5 ? "met" : "missed"}]]

    # regulation, step, mismatch
    append text "\n## Load regulation\n\nThe swing of VG between the lightest and the heaviest load is divided by the DC gain from SNS to VG, taken as the harmonic mean of the gains at both loads.\n\n| Corner | VG swing (mV) | DC gain SNS to VG, light and heavy load (dB) | Load regulation (uV/mA) |\n|---|---|---|---|\n"
    foreach name $corners {
        set r [dict get $design predictions $name regulation]
        append text [format "| %s | %.0f | %.1f, %.1f | %.2f |\n" $name [expr {[dict get $r swing] * 1e3}] \
            [expr {20 * log10([dict get $r gain_light])}] [expr {20 * log10([dict get $r gain_heavy])}] [dict get $r uv_ma]]
    }
    append text "\n## Load step\n\nThe excursions come from a charge integration through the 200 ns ramp. VOUT, VG, SN and the node between CD and RD are stepped in time. MCN follows its table law on the held VBC while CCN couples the fall of VOUT onto SN and MSN sinks from it. The linear path (M12, which mirrors the surge of MLb, and M7, driven by M5) adds its increment at the excursion reached, read from the tables every 25 mV up to 300 mV. The idle current is MCN's before the step. The peak pull-down is the greatest net current out of VG (MBG, M12 and MCN less M7 and MPS, over its idle value) during the rising load, and the peak pull-up the greatest net current into VG during the falling load. These are predictions held against the load-step bench, not limits.\n\n"
    append text "| Corner | Branch idle (uA) | Peak pull-down (uA) | Peak pull-up (uA) |"
    foreach cload [dict get $design cload] {
        append text " Undershoot at [engineering $cload F] (mV) | Overshoot at [engineering $cload F] (mV) |"
    }
    append text "\n|---|---|---|---|[string repeat ---|---| [llength [dict get $design cload]]]\n"
    foreach name $corners {
        set s [dict get $design predictions $name step]
        append text [format "| %s | %.2f | %.1f | %.1f |" $name [expr {[dict get $s idle] * 1e6}] \
            [expr {[dict get $s pull_down] * 1e6}] [expr {[dict get $s pull_up] * 1e6}]]
        foreach cload [dict get $design cload] {
            append text [format " %.0f | %.0f |" [expr {[dict get $s undershoot $cload] * 1e3}] [expr {[dict get $s overshoot $cload] * 1e3}]]
        }
        append text "\n"
    }
    set sweep [dict get $design predictions sweep]
    set hot [dict get $sweep hot]
    append text [format "\n### Pass width\n\nA wider pass device lowers dropout and adds gate charge that the branch must move. Dropout is read at %s with its gate floor, undershoot at %s with the smallest load capacitance.\n\n" \
        [dict get $sweep binding] [engineering [dict get $sweep cload] F]]
    append text "| Width (um) | Dropout at [dict get $sweep binding] (mV) | Undershoot at tt (mV) | Undershoot at $hot (mV) |\n|---|---|---|---|\n"
    foreach row [dict get $sweep rows] {
        set mark [expr {[dict get $row width] == [dict get $design devices MP W] ? " (drawn)" : ""}]
        append text [format "| %.0f%s | %.1f | %.1f | %.1f |\n" [dict get $row width] $mark [expr {[dict get $row dropout] * 1e3}] \
            [expr {[dict get $row tt] * 1e3}] [expr {[dict get $row $hot] * 1e3}]]
    }
    append text [format "\nAdding %.2g pF to VG at %s raises the undershoot from %.1f mV to %.1f mV, so each 0.1 pF of wiring or shield on VG costs %.1f mV there.\n" \
        [expr {[dict get $sweep extra] * 1e12}] $hot [expr {[dict get $sweep base] * 1e3}] [expr {[dict get $sweep loaded] * 1e3}] \
        [expr {([dict get $sweep loaded] - [dict get $sweep base]) * 1e3 * 0.1e-12 / [dict get $sweep extra]}]]
    variable mismatch
    append text [format "\n## Output accuracy\n\nsigma(VOUT) from the kit's threshold mismatch (pfet %.4g mV um, nfet %.4g mV um), pair by pair, referred to the output.\n\n" \
        [expr {[dict get $mismatch pfet] * 1e3}] [expr {[dict get $mismatch nfet] * 1e3}]]
    append text "| Corner | sigma (mV) | Parts (mV) |\n|---|---|---|\n"
    foreach name $corners {
        set s [dict get $design predictions $name sigma]
        set parts [join [lmap {label value} [dict get $s parts] {format "%s %.2f" $label [expr {$value * 1e3}]}] ", "]
        append text [format "| %s | %.2f | %s |\n" $name [expr {[dict get $s total] * 1e3}] $parts]
    }

    # headroom
    append text "\n## Headroom\n\nMargin is |VDS| less 2/(gm/ID). Start-up devices are off and left out.\n\n"
    foreach name {ss_cold ff_hot} {
        foreach iload [list $light $heavy] {
            append text "| $name, [engineering $iload A] | |VDS| (V) | VDSsat (V) | Margin (V) |\n|---|---|---|---|\n"
            dict for {device point} [dict get $design points $name $iload] {
                append text [format "| %s | %.3f | %.3f | %.3f |\n" $device [dict get $point vds] [dict get $point vdsat] [dict get $point margin]]
            }
            set records {}
            dict for {device point} [dict get $design points $name $iload] {
                if {$device ne "MP"} {
                    lappend records [dict create device $device margin [dict get $point margin]]
                }
            }
            set least [worst $records margin]
            append text [format "\nLeast margin apart from MP: %s, %.3f V. MP may run in triode near dropout, which the dropout table covers.\n\n" \
                [dict get $least device] [dict get $least margin]]
        }
    }
    set u [dict get $design predictions ff_hot pullup]
    append text [format "At %s and ff_hot the pass device needs VSG = %.3f V, so VG at %.3f V. M7 lifts VG to %.3f V below VIN, taking its VDSsat as 2/(gm/ID). That is %.0f mV inside the plan's 150 mV (negative when short of it) and %.0f mV above what the pass device needs.\n" \
        [engineering $light A] [dict get $u vsg] [dict get $u needed] [dict get $u from_vin] [expr {[dict get $u margin] * 1e3}] \
        [expr {([dict get $u reach] - [dict get $u needed]) * 1e3}]]
    return $text
}

# Predictions that miss a row of the limits or a budget of the plan
proc ::cumsize::ldo::misses {design} {
    set rows [dict get $design rows]
    set lines {}
    foreach corner [dict get $design corners] {
        set name [dict get $corner name]
        set p [dict get $design predictions $name]
        set iq [dict get $p iq]
        if {[dict exists $rows iq max] && $iq * 1e6 > [dict get $rows iq max]} {
            lappend lines [format "| %s | iq | %.2f uA | at most %s uA |" $name [expr {$iq * 1e6}] [dict get $rows iq max]]
        }
        set dropout [dict get $p dropout full]
        if {$dropout * 1e3 > [dict get $rows dropout max]} {
            lappend lines [format "| %s | dropout | %.1f mV | at most %s mV |" $name [expr {$dropout * 1e3}] [dict get $rows dropout max]]
        }
        dict for {iload loads} [dict get $p loop] {
            dict for {cload result} $loads {
                set where "[engineering $iload A], [engineering $cload F]"
                if {[dict get $result phase_margin] < [dict get $rows pm min]} {
                    lappend lines [format "| %s | pm at %s | %.1f deg | at least %s deg |" $name $where [dict get $result phase_margin] [dict get $rows pm min]]
                }
                if {[dict get $result gain_margin] < [dict get $rows gain_margin min]} {
                    lappend lines [format "| %s | gain_margin at %s | %.1f dB | at least %s dB |" $name $where [dict get $result gain_margin] [dict get $rows gain_margin min]]
                }
                if {[dict get $result rhp] > 0} {
                    lappend lines [format "| %s | stability at %s | %d closed-loop poles in the right half-plane | none |" $name $where [dict get $result rhp]]
                }
            }
        }
        set regulation [dict get $p regulation uv_ma]
        if {$regulation > [dict get $rows load_regulation max]} {
            lappend lines [format "| %s | load_regulation | %.1f uV/mA | at most %s uV/mA |" $name $regulation [dict get $rows load_regulation max]]
        }
        set step [dict get $p step]
        foreach {kind row} {undershoot undershoot overshoot overshoot} {
            dict for {cload value} [dict get $step $kind] {
                if {$value * 1e3 > [dict get $rows $row max]} {
                    lappend lines [format "| %s | %s at %s (charge integration) | %.0f mV | at most %s mV |" $name $row [engineering $cload F] [expr {$value * 1e3}] [dict get $rows $row max]]
                }
            }
        }
        set sigma [dict get $p sigma total]
        if {$sigma > 7.5e-3} {
            lappend lines [format "| %s | sigma(VOUT) (DR4 budget) | %.2f mV | at most 7.5 mV |" $name [expr {$sigma * 1e3}]]
        }
        if {[dict get $p pullup margin] < 0} {
            lappend lines [format "| %s | VG pull-up reach at 50 uA (plan: within 150 mV of VIN) | %.0f mV below VIN | at most 150 mV |" $name [expr {[dict get $p pullup from_vin] * 1e3}]]
        }
    }
    set text "## Predicted misses\n\n"
    if {[llength $lines] == 0} {
        append text "No prediction misses a row of the limits or a budget of the plan.\n\n"
        return $text
    }
    append text "These predictions miss a row of `signoff/ldo.limits.toml` or a budget of the plan. The rows stay open in `signoff/pending` until the benches measure them.\n\n"
    append text "| Corner | Item | Prediction | Limit |\n|---|---|---|---|\n[join $lines \n]\n\n"
    return $text
}

proc ::cumsize::ldo::engineering {value unit} {
    foreach {scale prefix} {1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 ""} {
        if {abs($value) < $scale * 1000} {
            return "[format %g [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "$value $unit"
}

proc ::cumsize::ldo::format_complex {z} {
    lassign $z re im
    if {$im == 0} {
        return [format %.3g $re]
    }
    return [format "%.3g%+.3gj" $re $im]
}
