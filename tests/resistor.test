# The sizer's res_xhigh_po_0p35 against ngspice on the kit's model

source [file join $::cumsize_root lib cumsize.tcl]
set decks [file join $::cumsize_root tests cases resistor_temperature]

# Run one deck of tests/cases/resistor_temperature and return its resistance
proc simulated_resistance {temperature} {
    set here [pwd]
    cd $::decks
    set status [catch {exec ngspice -b rref_$temperature.spice 2>@1} output]
    cd $here
    if {$status || ![regexp -line {^temp \S+ r_ohm = (\S+)$} $output -> value] || ![string is double -strict $value]} {
        error "ngspice gave no resistance at $temperature C: [string range $output end-300 end]"
    }
    return [expr {double($value)}]
}

test resistor-25 {the sizer's RREF at 25 C matches ngspice within 0.1%} -body {
    set simulated [simulated_resistance 25]
    set sized [cumsize::ldo::resistance 73.44 [dict create temp 25]]
    expr {abs($sized / $simulated - 1) < 1e-3 ? "match" : "sized $sized ohm, simulated $simulated ohm"}
} -result match

# ngspice builds the body of res_xhigh_po as a behavioural resistor and leaves
# out the model's tc1 and tc2, so the simulated resistance is flat over
# temperature; the sizer applies them. This test records that difference, and
# fails once the simulator applies the coefficients, so that the note in
# runs/ldo/resistor_temperature.md is revised then.
test resistor-temperature {ngspice reads RREF within 0.1% of its 25 C value at -40 C and 125 C, while the sizer moves it by more than 15%} -body {
    set reference [simulated_resistance 25]
    set result {}
    foreach temperature {-40 125} {
        set simulated [simulated_resistance $temperature]
        set sized [cumsize::ldo::resistance 73.44 [dict create temp $temperature]]
        lappend result $temperature [expr {abs($simulated / $reference - 1) < 1e-3}] [expr {abs($sized / $reference - 1) > 0.15}]
    }
    set result
} -result {-40 1 1 125 1 1}

test resistor-corner-unknown {a resistor corner that the sizer does not know is refused} -body {
    cumsize::ldo::resistance 73.44 [dict create temp 25 res nokit]
} -returnCodes error -match glob -result {*nokit*}
