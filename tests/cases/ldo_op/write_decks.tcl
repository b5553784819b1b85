#!/usr/bin/env tclsh
# Operating-point deck writer

# Types out one .op deck per corner for the sized LDO. The device list is the
# schematic's; run this again when a device is added or renamed.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root lib schematic.tcl]

set devices {}
dict for {name entry} [::cumsize::schematic::instances [file join $root blocks ldo xschem ldo.sch]] {
    set symbol [dict get $entry symbol]
    if {[string match *nfet_01v8* $symbol]} {lappend devices $name nfet}
    if {[string match *pfet_01v8* $symbol]} {lappend devices $name pfet}
}

# The corners of the limits cross the process with resistor and capacitor
# corners, which no section of the kit's library holds, so each deck includes
# the section's files itself.
foreach {corner process passives vin temp} {tt tt nom 1.6 27 ss_cold ss high 1.4 -40} {
    set models "@PDK_ROOT@/sky130A/libs.tech/combined"
    set lines [list "* LDO operating point at $corner" \
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach file [list parameters_fet_$process parameters_res_$passives parameters_cap_$passives \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include \"$models/continuous/$file.spice\""
    }
    lappend lines ".include \"$models/rescap/sky130_fd_pr__model__res.model.spice\"" \
        ".include \"@ROOT@/build/ldo/ldo.spice\"" \
        ".temp $temp" \
        "VIN vin 0 $vin" \
        "VREF vref 0 1.2" \
        "ILOAD vout 0 50u" \
        "X1 vin vout vout vref 0 ldo" \
        ".nodeset v(vout)=1.2" \
        ".control"
    foreach load {50u 10m} {
        lappend lines "alter ILOAD dc = $load" "op" "echo \"load $load\"" "echo \"vout = \$&v(vout)\""
        foreach {name type} $devices {
            set probe "@m.x1.x[string tolower $name].msky130_fd_pr__${type}_01v8"
            foreach quantity {id gm vds vdsat vgs vth} {
                lappend lines "echo \"$name $quantity = \$&$probe\[$quantity\]\""
            }
        }
    }
    lappend lines quit .endc .end
    set channel [open [file join $here op_$corner.spice] w]
    puts $channel [join $lines \n]
    close $channel
    puts "write_decks: wrote op_$corner.spice"
}
