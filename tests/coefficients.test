# Benches with resistor temperature coefficients

set script [file join $::cumsize_root blocks ldo benches coefficients.tcl]
source $script
set cases [file join $::cumsize_root tests cases coefficients]
set scratch [file join $::cumsize_root build tests coefficients]
file delete -force $scratch
file mkdir $scratch

# Run the script in a fresh folder with the sign-off environment, and return its status and output
proc run_coefficients {name header netlist temperature args} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
        SIGNOFF_TEMP $temperature SIGNOFF_CORNER $name]
    set status 0
    if {[catch {exec tclsh $::script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    foreach variable [array names ::env SIGNOFF_*] {
        unset ::env($variable)
    }
    array set ::env $saved
    return [list $status $output]
}

# Run the lone resistor with its bodies scaled and return its resistance
proc scaled_resistance {header temperature} {
    set name scaled_[file rootname [file tail $header]]
    lassign [run_coefficients $name $header [file join $::cases rref.spice] $temperature lone [file join $::cases bench.spice]] status output
    if {$status != 0 || ![regexp -line {^r_ohm = (\S+)$} $output -> value]} {
        error "the scaled run at $temperature C gave no resistance: $output"
    }
    return [expr {double($value)}]
}

# Run the lone resistor on the kit's flat model and return its resistance
proc flat_resistance {header} {
    set folder [file join $::scratch flat_[file rootname [file tail $header]]]
    file delete -force $folder
    file mkdir $folder
    set facts [::coefficients::header $header]
    set body [::coefficients::body [file join $::cases bench.spice] [dict get $facts params]]
    ::coefficients::spill [file join $folder flat.spice] "* RREF on the flat model
.include \"$header\"
.include \"[file join $::cases rref.spice]\"
$body
.end
"
    ::coefficients::spill [file join $folder .spiceinit] [join [::coefficients::init_lines] \n]\n
    set figures [::coefficients::simulate $folder flat.spice flat.log [dict get $facts temp]]
    return [expr {double([dict get $figures r_ohm])}]
}

# Write a copy of a file with lines changed
proc edit_case {source name args} {
    set text [::coefficients::slurp $source case]
    foreach {pattern replacement} $args {
        if {[regsub -line -- $pattern $text $replacement text] < 1} {
            error "pattern '$pattern' is not in $source"
        }
    }
    set path [file join $::scratch $name]
    ::coefficients::spill $path $text
    return $path
}

# Hand calculation at ff_hot, res low, 125 C, for RREF of L = 73.44 um and w = 0.35 um.
#   weff' = 0.35 - 0.056 + 2*(-5.5e-9) - 0.0672*(0.69 - 0.35) = 0.271152 um, sw_polycd being -5.5e-9 at ff
#   leff = 73.44 - 0.0592 = 73.3808 um
#   rs = 2000 - 300 = 1700 ohm/sq, so tc1 = -1.47e-3 - 5e-7*1700 = -2.32e-3
#   body = 1700*73.3808/0.271152 * (1 - 2.32e-3*100 + 2.7e-6*100^2) = 460064 * 0.795 = 365751 ohm
#   head = 188.2/(0.271152 + 1.41) * 0.875 * (1 - 4.3e-4*100 - 1.3e-5*100^2) = 97.954 * 0.827 = 81.008 ohm
#   total = 365751 + 2*81.008 = 365913 ohm
test coefficients-hand {the scaled RREF at ff_hot reads within 1% of the hand calculation} -body {
    set width [expr {0.35 - 0.056 + 2 * -5.5e-9 - 0.0672 * (0.69 - 0.35)}]
    set rs [expr {2000.0 - 300.0}]
    set delta 100.0
    set body [expr {$rs * (73.44 - 0.0592) / $width * (1 + (-1.47e-3 - 5e-7 * $rs) * $delta + 2.7e-6 * $delta ** 2)}]
    set head [expr {188.2 / ($width + 1.41) * (1 - 0.125) * (1 - 4.3e-4 * $delta - 1.3e-5 * $delta ** 2)}]
    set hand [expr {$body + 2 * $head}]
    set simulated [scaled_resistance [file join $cases ff_hot.spice] 125]
    puts "coefficients-hand: ngspice $simulated ohm, hand [format %.0f $hand] ohm, ratio [format %.5f [expr {$simulated / $hand}]]"
    expr {abs($simulated / $hand - 1) < 0.01 ? "match" : "ngspice $simulated ohm, hand $hand ohm"}
} -result match

test coefficients-flat {the scaled RREF leaves the flat model by more than 15% at 125 C and -40 C and meets it within 0.1% at 25 C} -body {
    set result {}
    foreach {corner temperature} {ff_hot 125 ss_cold -40 tt 25} {
        set header [file join $cases $corner.spice]
        set scaled [scaled_resistance $header $temperature]
        set flat [flat_resistance $header]
        set ratio [expr {$scaled / $flat}]
        puts "coefficients-flat: $corner, scaled $scaled ohm, flat $flat ohm, ratio [format %.5f $ratio]"
        if {$temperature == 25} {
            lappend result $temperature [expr {abs($ratio - 1) < 1e-3}]
        } else {
            lappend result $temperature [expr {abs($ratio - 1) > 0.15}]
        }
    }
    set result
} -result {125 1 -40 1 25 1}

# Refusals

set header [file join $cases ff_hot.spice]
set netlist [file join $cases rref.spice]
set bench [file join $cases bench.spice]

test coefficients-no-header {a missing header is refused} -body {
    set missing [file join $scratch nokit_header.spice]
    lassign [run_coefficients no_header $missing $netlist 125 lone $bench] status output
    list $status [string match "*header $missing: file not found*" $output]
} -result {1 1}

test coefficients-no-netlist {a missing netlist is refused} -body {
    set missing [file join $scratch nokit_cells.spice]
    lassign [run_coefficients no_netlist $header $missing 125 lone $bench] status output
    list $status [string match "*netlist $missing: file not found*" $output]
} -result {1 1}

test coefficients-no-parameters {a header that names no parameters_res file is refused} -body {
    set edited [edit_case $header no_parameters.spice {^\.include .*/parameters_res_low\.spice$} {}]
    lassign [run_coefficients no_parameters $edited $netlist 125 lone $bench] status output
    list $status [string match "*$edited: includes 0 files named parameters_res_\\*.spice*" $output]
} -result {1 1}

test coefficients-garbled-rs {a garbled rs line is refused with its file and line} -body {
    set kit [::coefficients::header $header]
    set parameters [edit_case [dict get $kit parameters] parameters_res_nokit.spice \
        {^(\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{2000\.0\+corner_factor\*)-300\.0\}} "\\1-3OO.0\}"]
    set line [expr {[lsearch -regexp [split [::coefficients::slurp $parameters case] \n] {3OO}] + 1}]
    set edited [edit_case $header garbled_rs.spice {^\.include .*/parameters_res_low\.spice$} ".include $parameters"]
    lassign [run_coefficients garbled_rs $edited $netlist 125 lone $bench] status output
    list $status [string match "*$parameters:$line: *3OO*" $output]
} -result {1 1}

test coefficients-no-resistor {a netlist without a res_xhigh_po instance is refused} -body {
    set edited [edit_case $netlist rref_nokit.spice {sky130_fd_pr__res_xhigh_po_0p35} {nokit__res_xhigh_po_0p35}]
    lassign [run_coefficients no_resistor $header $edited 125 lone $bench] status output
    list $status [string match "*$edited: no instance of a sky130_fd_pr__res_xhigh_po subcircuit*" $output]
} -result {1 1}

test coefficients-garbled-length {an instance whose l is garbled is refused with its line} -body {
    set edited [edit_case $netlist rref_garbled.spice {L=73\.44} {L=73,44}]
    lassign [run_coefficients garbled_length $header $edited 125 lone $bench] status output
    list $status [string match "*$edited:3: XRREF has no readable l*" $output]
} -result {1 1}

test coefficients-temperature-word {a temperature that is not a number is refused} -body {
    lassign [run_coefficients temperature_word $header $netlist hot lone $bench] status output
    list $status [string match "*SIGNOFF_TEMP is not a number: 'hot'*" $output]
} -result {1 1}

test coefficients-no-bench {a bench without a deck in build/ldo/benches is refused} -body {
    lassign [run_coefficients no_bench $header $netlist 125 nokit] status output
    list $status [string match "*bench deck [file join $::cumsize_root build ldo benches nokit.spice]: file not found*" $output]
} -result {1 1}

# Run the script with a stand-in ngspice first on PATH
proc run_with_stand_in {folder name} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::cumsize_root tests cases fake_ngspice $folder]:$saved
    set result [run_coefficients $name $::header $::netlist 125 lone $::bench]
    set ::env(PATH) $saved
    return $result
}

test coefficients-no-figure {an ngspice run that prints no figure fails} -body {
    lassign [run_with_stand_in short no_figure] status output
    list $status [string match "*ngspice printed no figure*" $output]
} -result {1 1}

test coefficients-ngspice-fails {an ngspice run that exits non-zero fails} -body {
    lassign [run_with_stand_in failing ngspice_fails] status output
    list $status [string match "*ngspice failed on lone.coefficients.spice*" $output]
} -result {1 1}
