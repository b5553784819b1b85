# Resistor site tests

set sites_script [file join $::cumsize_root runs ldo resistor_sites.py]
set sites_cases [file join $::cumsize_root tests cases resistor_sites]
set sites_folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] resistor_sites_[pid]]

# Name the Python that has klayout, or fail every test that needs it
proc sites_python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    if {[auto_execok $::env(PYTHON_EXE)] eq ""} {
        error "PYTHON_EXE $::env(PYTHON_EXE) cannot be run"
    }
    return $::env(PYTHON_EXE)
}

# Build one variant of the test layout in the temporary folder, once
proc sites_layout {variant} {
    set path [file join $::sites_folder $variant.gds]
    if {![file exists $path]} {
        file mkdir $::sites_folder
        puts "  building the $variant layout"
        exec [sites_python] [file join $::sites_cases make_layout.py] $path $variant
    }
    return $path
}

# Run the script on a layout variant, a .res.ext and a netlist of the cases
proc sites_run {variant extraction netlist} {
    exec [sites_python] $::sites_script [sites_layout $variant] \
        [file join $::sites_cases $extraction] [file join $::sites_cases $netlist]
}

# Return the rows of the first or second table, totals included
proc sites_rows {output number} {
    set rows {}
    set table 0
    foreach line [split $output \n] {
        if {[string match "| Site |*" $line]} {incr table}
        if {$table == $number && [regexp {^\| (?!Site |---)} $line]} {lappend rows $line}
    }
    return $rows
}

# Count the resistor lines of a netlist of the cases
proc sites_count {netlist} {
    set channel [open [file join $::sites_cases $netlist] r]
    set count [regexp -all -line {^[Rr]} [read $channel]]
    close $channel
    return $count
}

test resistor-sites-python {PYTHON_EXE names a Python that imports klayout} -body {
    exec [sites_python] -c "import klayout.db; print('klayout', klayout.db.__name__)"
} -result {klayout klayout.db}

test resistor-sites-cells {a resistor is counted in cell_a, cell_b or top by its first node that names an rnode (cell_a 5 um in and on its edge, cell_b 25 um in, top in the gap)} -body {
    sites_rows [sites_run apart sites.res.ext sites.spice] 1
} -result {{| cell_a | 3 | 1 | 0 | 2 | 0 | 0 |} {| top | 2 | 0 | 0 | 1 | 0 | 1 |} {| cell_b | 1 | 0 | 1 | 0 | 0 | 0 |} {| total | 6 | 1 | 1 | 3 | 0 | 1 |}}

test resistor-sites-edge {a node on cell_a's right edge (x = 10 um) counts in cell_a, and one just past it (x = 10.005 um, one unit of the scale line) counts in top} -body {
    sites_rows [sites_run apart sites.res.ext edge.spice] 1
} -result {{| cell_a | 1 | 0 | 0 | 1 | 0 | 0 |} {| top | 1 | 0 | 0 | 1 | 0 | 0 |} {| cell_b | 0 | 0 | 0 | 0 | 0 | 0 |} {| total | 2 | 0 | 0 | 2 | 0 | 0 |}}

test resistor-sites-touching {a node on the edge that two cells share is refused, not given to either} -body {
    sites_run touching sites.res.ext edge.spice
} -returnCodes error -match glob -result {*edge.spice: line 3 Rw0 at (10, 5) um lies in the boxes of cell_a and cell_b*}

test resistor-sites-order {the site holding more resistors is printed first in both orders} -body {
    set result {}
    foreach netlist {sites.spice reversed.spice} {
        set names {}
        foreach row [sites_rows [sites_run apart sites.res.ext $netlist] 1] {
            lappend names [string trim [lindex [split $row |] 1]]
        }
        lappend result $names
    }
    set result
} -result {{cell_a top cell_b total} {cell_b top cell_a total}}

test resistor-sites-total {the total row equals the number of R lines of the netlist} -body {
    set result {}
    foreach netlist {sites.spice reversed.spice edge.spice} {
        set total [lindex [split [lindex [sites_rows [sites_run apart sites.res.ext $netlist] 1] end] |] 2]
        lappend result [expr {[string trim $total] == [sites_count $netlist]}]
    }
    set result
} -result {1 1 1}

test resistor-sites-resist {resist lines are counted at their first node, under the net that the netlist gives their ext node} -body {
    set output [sites_run apart sites.res.ext sites.spice]
    list [lindex [regexp -all -inline -line {^\| Site \|.*$} $output] 1] [sites_rows $output 2]
} -result {{| Site | Resistors | VIN (label4x) | GND (label3x) | VOUT (label1x) | vg (none) | other |} {{| cell_a | 2 | 0 | 0 | 2 | 0 | 0 |} {| cell_b | 2 | 0 | 2 | 0 | 0 | 0 |} {| top | 2 | 0 | 0 | 1 | 0 | 1 |} {| total | 6 | 0 | 2 | 3 | 0 | 1 |}}}

test resistor-sites-unmapped {a resistor none of whose nodes names an rnode is refused with its line} -body {
    sites_run apart sites.res.ext unmapped.spice
} -returnCodes error -match glob -result {*unmapped.spice: line 4 'Rw1 VOUT__label1xn7 VOUT 0.5' has no node that names an rnode*}

test resistor-sites-garbled-rnode {an rnode line short of a coordinate is refused} -body {
    sites_run apart garbled.res.ext sites.spice
} -returnCodes error -match glob -result {*garbled.res.ext: line 9 rnode 'rnode "label3x.n2" 0 1.5 5200 0' cannot be read*}

test resistor-sites-garbled-resistor {a resistor line short of its value is refused} -body {
    sites_run apart sites.res.ext garbled.spice
} -returnCodes error -match glob -result {*garbled.spice: line 3 resistor 'Rw0 VOUT VOUT__label1xn1' cannot be read*}

test resistor-sites-no-resistor {a netlist without a resistor is refused} -body {
    sites_run apart sites.res.ext empty.spice
} -returnCodes error -match glob -result {*empty.spice: no resistor line*}

test resistor-sites-no-instance {a layout whose top cell has no instances is refused} -body {
    sites_run empty sites.res.ext sites.spice
} -returnCodes error -match glob -result {*empty.gds: top cell ldo has no instances*}

test resistor-sites-unit {a scale line whose unit puts a node outside the layout is refused} -body {
    sites_run apart coarse.res.ext sites.spice
} -returnCodes error -match glob -result {*coarse.res.ext: rnode * lies outside the layout (0, 0; 40, 20) um, so the unit of the scale line does not fit it*}

test resistor-sites-no-scale {a .res.ext that does not begin with its scale line is refused} -body {
    set channel [open [file join $sites_cases sites.res.ext] r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    file mkdir $sites_folder
    set path [file join $sites_folder noscale.res.ext]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    exec [sites_python] $sites_script [sites_layout apart] $path [file join $sites_cases sites.spice]
} -returnCodes error -match glob -result {*noscale.res.ext: line 1 'killnode "label1x#"' is not a scale line*}

test resistor-sites-missing {a missing layout, .res.ext or netlist is refused} -body {
    set layout [sites_layout apart]
    set extraction [file join $sites_cases sites.res.ext]
    set netlist [file join $sites_cases sites.spice]
    set nothing [file join $sites_cases nothing]
    set result {}
    foreach arguments [list [list $nothing.gds $extraction $netlist] [list $layout $nothing.res.ext $netlist] [list $layout $extraction $nothing.spice]] {
        set status [catch {exec [sites_python] $sites_script {*}$arguments} message]
        lappend result $status [regexp -inline {nothing\.[^\n]* not found} $message]
    }
    set result
} -result {1 {{nothing.gds: layout not found}} 1 {{nothing.res.ext: resistance extraction not found}} 1 {{nothing.spice: extracted netlist not found}}}

test resistor-sites-usage {a call without three files is refused} -body {
    exec [sites_python] $sites_script [file join $sites_cases sites.spice]
} -returnCodes error -match glob -result {*usage: resistor_sites.py GDS RES_EXT NETLIST*}

file delete -force $sites_folder
