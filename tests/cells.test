# Layout cell schematic tests

source [file join $::cumsize_root lib cells.tcl]
source [file join $::cumsize_root lib schematic.tcl]
source [file join $::cumsize_root blocks ldo cells.tcl]
set cell_cases [file join $::cumsize_root tests cases cells]
set cell_scratch [file join $::cumsize_root build tests cells]
file delete -force $cell_scratch
file mkdir $cell_scratch
set xschemrc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]

# Return each cell's netlist in build/ldo
proc cell_netlists {} {
    set result [dict create]
    foreach {cell members} $::cells {
        dict set result $cell [file join $::cumsize_root build ldo $cell.spice]
    }
    return $result
}

# Write a copy of a file with one line pattern replaced
proc edited_copy {source name pattern replacement} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    if {[regsub -line -- $pattern $text $replacement text] != 1} {
        error "pattern '$pattern' is not in $source exactly once"
    }
    set path [file join $::cell_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Netlist a schematic as make does, and return the netlist's path
proc netlist {schematic} {
    set name [file rootname [file tail $schematic]].spice
    puts "  netlisting [file tail $schematic]"
    exec xschem -n -s -q -x --rcfile $::xschemrc --tcl {set top_subckt 1; set lvs_netlist 1; set undo_type memory} \
        -o $::cell_scratch -N $name $schematic 2>@1
    return [file join $::cell_scratch $name]
}

test cells-match {every cell holds its instances of ldo.sch with the same nets and sizes} -body {
    cumsize::cells::compare [file join $::cumsize_root build ldo ldo.spice] [cell_netlists]
} -result {}

test cells-written {the committed cell schematics are the writer's output from ldo.sch} -body {
    set folder [file join $cell_scratch written]
    file mkdir $folder
    puts "  [exec tclsh [file join $::cumsize_root blocks ldo xschem cells_draw.tcl] \
        [file join $::cumsize_root blocks ldo xschem ldo.sch] $folder]"
    set differ {}
    foreach {cell members} $cells {
        set channel [open [file join $folder $cell.sch] r]
        set fresh [read $channel]
        close $channel
        set channel [open [file join $::cumsize_root blocks ldo xschem $cell.sch] r]
        set committed [read $channel]
        close $channel
        if {$fresh ne $committed} {lappend differ $cell}
    }
    set differ
} -result {}

test cells-width-changed {a copy of ldo.sch with MP's width changed no longer matches the cells} -body {
    set width [cumsize::schematic::size [file join $::cumsize_root blocks ldo xschem ldo.sch] MP W]
    set wider [format %.2f [expr {$width + 20}]]
    set copy [edited_copy [file join $::cumsize_root blocks ldo xschem ldo.sch] ldo.sch "(name=MP\n)W=[string map {. \\.} $width]\n" "\\1W=$wider\n"]
    set differences [cumsize::cells::compare [netlist $copy] [cell_netlists]]
    list [llength $differences] [string match "ldo_pass: MP has W=$width where the whole schematic has W=$wider" [lindex $differences 0]]
} -result {1 1}

test cells-cell-changed {a cell schematic with one finger count changed no longer matches ldo.sch} -body {
    set copy [edited_copy [file join $::cumsize_root blocks ldo xschem ldo_mirrors.sch] ldo_mirrors.sch {^nf=8$} nf=4]
    set netlists [cell_netlists]
    dict set netlists ldo_mirrors [netlist $copy]
    cumsize::cells::compare [file join $::cumsize_root build ldo ldo.spice] $netlists
} -result {{ldo_mirrors: MRN2 has nf=4 where the whole schematic has nf=8}}

test cells-net-changed {a device on another net is named} -body {
    set netlists [cell_netlists]
    dict set netlists ldo_res [file join $cell_cases res_swapped.spice]
    cumsize::cells::compare [file join $::cumsize_root build ldo ldo.spice] $netlists
} -result {{ldo_res: RD connects to {ND VIN GND}, not {VIN ND GND}}}

test cells-device-missing {a device that no cell holds is named} -body {
    set netlists [cell_netlists]
    dict set netlists ldo_res [file join $cell_cases res_missing.spice]
    cumsize::cells::compare [file join $::cumsize_root build ldo ldo.spice] $netlists
} -result {{RD of the whole schematic is in no cell}}

test cells-device-twice {a device held by two cells is named} -body {
    set netlists [cell_netlists]
    dict set netlists ldo_extra [file join $cell_cases res_missing.spice]
    cumsize::cells::compare [file join $::cumsize_root build ldo ldo.spice] $netlists
} -result {{RREF is in both ldo_res and ldo_extra}}

test cells-device-foreign {a device that the whole schematic lacks is named} -body {
    set netlists [cell_netlists]
    dict set netlists ldo_res [file join $cell_cases res_extra.spice]
    cumsize::cells::compare [file join $::cumsize_root build ldo ldo.spice] $netlists
} -result {{ldo_res holds RX, which the whole schematic lacks}}

test cells-cut {a netlist cut off before .ends is refused} -body {
    cumsize::cells::devices [file join $cell_cases res_cut.spice]
} -returnCodes error -match glob -result {*res_cut.spice: no complete .subckt}

test cells-garbled {a device line with a word among its parameters is refused} -body {
    cumsize::cells::devices [file join $cell_cases res_garbled.spice]
} -returnCodes error -match glob -result {*has a word after its parameters began}

test cells-missing {a missing netlist is refused} -body {
    cumsize::cells::devices [file join $cell_cases nothing.spice]
} -returnCodes error -match glob -result {*nothing.spice: netlist not found}
