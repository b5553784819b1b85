# Pass array strap drop tests

source [file join $::cumsize_root runs ldo_pass straps.tcl]
set straps_cases [file join $::cumsize_root tests cases straps]

# Return print-all lines for node voltages given as name value pairs
proc printed {pairs} {
    set text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    foreach {name value} $pairs {append text "$name = $value\n"}
    return $text
}

test straps-pieces {metal pieces are those joined to the pin under the limit} -body {
    set roles [::straps::pieces [file join $straps_cases small.spice] VIN 50.0]
    lsort -stride 2 $roles
} -result {vin metal vin__label0xn1 metal vin__label0xn2 metal vin__label0xt0 terminal vin__label0xt1 terminal}

test straps-largest {the largest metal drop is found in either order} -body {
    set roles [::straps::pieces [file join $straps_cases small.spice] VIN 50.0]
    set results {}
    foreach order {{xn1 1.399 xn2 1.397} {xn2 1.397 xn1 1.399}} {
        set pairs [list vin 1.4]
        foreach {node value} $order {lappend pairs x1.vin__label0$node $value}
        set result [::straps::drops $roles [::straps::voltages [printed $pairs]] VIN 1]
        lappend results [dict get $result metal,node] [format %.4f [dict get $result metal,drop]]
    }
    set results
} -result {vin__label0xn2 0.0030 vin__label0xn2 0.0030}

test straps-sense {the output net's drop is counted from the pin down the current} -body {
    set roles [::straps::pieces [file join $straps_cases small.spice] VOUT 50.0]
    set text [printed {vout 1.2 x1.vout__label1xn1 1.2042 x1.vout__label1xt0 1.21}]
    set result [::straps::drops $roles [::straps::voltages $text] VOUT -1]
    list [dict get $result metal,node] [format %.4f [dict get $result metal,drop]] [format %.4f [dict get $result terminal,drop]]
} -result {vout__label1xn1 0.0042 0.0100}

test straps-budget {a drop just past 5 mV fails and one just under passes} -body {
    list [::straps::over {VIN {metal,drop 0.00501} VOUT {metal,drop 0.001}} 5.0] \
        [::straps::over {VIN {metal,drop 0.00499} VOUT {metal,drop 0.001}} 5.0] \
        [::straps::over {VIN {metal,drop 0.001} VOUT {metal,drop 0.00501}} 5.0]
} -result {1 0 1}

test straps-garbled {a voltage that is not a number is refused} -body {
    ::straps::voltages [printed {vin 1.4 x1.vin__label0xn1 1.39q}]
} -returnCodes error -result {node x1.vin__label0xn1 has the value '1.39q', not a number}

test straps-empty {output with no node voltage is refused} -body {
    ::straps::voltages "ngspice stopped\n"
} -returnCodes error -result {the simulation printed no node voltage}

test straps-missing-netlist {a missing extracted netlist is refused} -body {
    ::straps::pieces [file join $straps_cases nothing.spice] VIN 50.0
} -returnCodes error -match glob -result {*nothing.spice: extracted netlist not found}

test straps-no-metal {a pin that reaches no metal is refused} -body {
    ::straps::pieces [file join $straps_cases small.spice] VG 50.0
} -returnCodes error -match glob -result {*the pin VG reaches no metal piece}

test straps-no-pin {a net whose pin has no voltage is refused} -body {
    set roles [::straps::pieces [file join $straps_cases small.spice] VIN 50.0]
    ::straps::drops $roles [::straps::voltages [printed {x1.vin__label0xn1 1.39}]] VIN 1
} -returnCodes error -result {no voltage for the pin VIN}
