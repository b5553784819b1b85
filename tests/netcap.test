# Net capacitance tests

source [file join $::cumsize_root runs ldo netcap.tcl]
set netcap_cases [file join $::cumsize_root tests cases netcap]

test netcap-sum {the pieces of a net are summed by the net at the other end, its own coupling left out} -body {
    set parts [::netcap::wiring [file join $netcap_cases small.spice] VG]
    lmap {net value} [lsort -stride 2 $parts] {format "%s %.1f" $net [expr {$value * 1e15}]}
} -result {{GND 3.0} {VIN 3.0}}

test netcap-either-end {a capacitor counts whichever end the net is on} -body {
    set parts [::netcap::wiring [file join $netcap_cases small.spice] SN]
    lmap {net value} [lsort -stride 2 $parts] {format "%s %.1f" $net [expr {$value * 1e15}]}
} -result {{GND 0.5} {VIN 4.0}}

test netcap-absent {a net that no capacitor touches is refused} -body {
    ::netcap::wiring [file join $netcap_cases small.spice] VBN
} -returnCodes error -match glob -result {*no wiring capacitor touches net VBN}

test netcap-garbled {a capacitor line without its value is refused} -body {
    ::netcap::wiring [file join $netcap_cases garbled.spice] VG
} -returnCodes error -match glob -result {*capacitor line 'Cw0 GND vg__a_1t0' cannot be read}

test netcap-missing {a missing netlist is refused} -body {
    ::netcap::wiring [file join $netcap_cases nothing.spice] VG
} -returnCodes error -match glob -result {*nothing.spice: extracted netlist not found}
