# Undershoot mismatch study tests

source [file join $::cumsize_root runs ldo undershoot_mismatch.tcl]
set mismatch_cases [file join $::cumsize_root tests cases undershoot_mismatch]

# Save the globals that the study's procedures read, to put back at the end
set mismatch_saved {}
foreach name {kit mismatch_factor devices} {
    if {[info exists ::$name]} {dict set mismatch_saved $name [set ::$name]}
}

# Point the procedures at a kit folder and a mismatch factor
proc mismatch_kit {folder factor} {
    set ::kit $folder
    set ::mismatch_factor $factor
}

# Name the kit's continuous models, or fail the test without PDK_ROOT
proc mismatch_real_kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    if {![file isdirectory $folder]} {
        error "$folder not found"
    }
    return $folder
}

# Read a file of the cases
proc mismatch_read {name} {
    ::undershoot_mismatch::read_text [file join $::mismatch_cases $name]
}

# Format kit_sigma's result in mV, with its factor
proc mismatch_millivolts {result} {
    lassign $result coefficient pelgrom sigma factor
    list $coefficient [format %.5f [expr {$pelgrom * 1e3}]] [format %.5f [expr {$sigma * 1e3}]] [format %.5f $factor]
}

test mismatch-sigma-nfet {nfet_01v8 at l=2 w=2.06 from the kit: 3.356e-3 * 1 / sqrt(4.12) = 1.65338 mV, times (0.008*8/2+0.992)(0.035*7/2.06+0.965)(0.001*56/4.12+0.999) = 1.024 * 1.08393 * 1.01259 = 1.12392, gives 1.85827 mV} -body {
    mismatch_kit [mismatch_real_kit] 1
    mismatch_millivolts [::undershoot_mismatch::kit_sigma sky130_fd_pr__nfet_01v8 2 2.06]
} -result {3.356e-03 1.65338 1.85827 1.12392}

test mismatch-sigma-pfet {pfet_01v8 at l=0.5 w=4.82 from the kit: 5.856e-3 * 1 / sqrt(2.41) = 3.77218 mV with no geometry factor, and 7.54436 mV at a mismatch factor of 2} -body {
    set result {}
    foreach factor {1 2} {
        mismatch_kit [mismatch_real_kit] $factor
        lappend result [mismatch_millivolts [::undershoot_mismatch::kit_sigma sky130_fd_pr__pfet_01v8 0.5 4.82]]
    }
    set result
} -result {{5.856e-03 3.77218 3.77218 1.00000} {5.856e-03 7.54436 7.54436 1.00000}}

test mismatch-sigma-no-term {a model whose threshold carries no mismatch term is refused} -body {
    mismatch_kit [file join $mismatch_cases fake_kit] 1
    ::undershoot_mismatch::kit_sigma sky130_fd_pr__nfet_01v8 2 2.06
} -returnCodes error -result {models_fet.spice: the mismatch of sky130_fd_pr__nfet_01v8 is not in a form this script reads}

test mismatch-sigma-no-coefficient {a model without a Pelgrom coefficient in the globals is refused} -body {
    mismatch_kit [file join $mismatch_cases fake_kit] 1
    ::undershoot_mismatch::kit_sigma sky130_fd_pr__pfet_01v8 0.5 4.82
} -returnCodes error -result {models_global.spice: no sw_mm_vth0_sky130_fd_pr__pfet_01v8}

test mismatch-devices {the transistors of ldo are read with gate, model and size, and those of other subcircuits and other devices are left out} -body {
    ::undershoot_mismatch::read_devices [mismatch_read cells.spice]
} -result {MRN1 {gate VBN model sky130_fd_pr__nfet_01v8 l 2 w 2.06 nf 1} MRP1 {gate VBP model sky130_fd_pr__pfet_01v8 l 0.5 w 4.82 nf 1} MBG {gate VBN model sky130_fd_pr__nfet_01v8 l 2 w 2.06 nf 1}}

test mismatch-devices-m2 {a transistor with m=2 is refused} -body {
    ::undershoot_mismatch::read_devices [mismatch_read m2.spice]
} -returnCodes error -result {cells netlist: XMBG has m=2, which this script does not handle}

test mismatch-devices-none {a netlist with no transistor in ldo is refused} -body {
    ::undershoot_mismatch::read_devices [mismatch_read no_transistor.spice]
} -returnCodes error -result {cells netlist: no transistor of ldo found}

test mismatch-shift-polarity {an nfet's source runs from its gate net to the inner node and a pfet's the other way, both before .ends ldo, and only the gate is rewired} -body {
    set cells [mismatch_read cells.spice]
    set ::devices [::undershoot_mismatch::read_devices $cells]
    set shifted [::undershoot_mismatch::shift_gates $cells [dict create MRN1 0.002 MRP1 0.003]]
    lsearch -all -inline -regexp [split $shifted \n] {SHIFT|^\.ends}
} -result {{XMRN1 VBN VBN_SHIFT_MRN1 GND GND sky130_fd_pr__nfet_01v8 l=2 w=2.06 nf=1 m=1} {XMRP1 VBN VBP_SHIFT_MRP1 VIN VIN sky130_fd_pr__pfet_01v8 l=0.5 w=4.82 nf=1 m=1} {VSHIFT_MRN1 VBN VBN_SHIFT_MRN1 0.002} {VSHIFT_MRP1 VBP_SHIFT_MRP1 VBP 0.003} {.ends ldo} {.ends spare}}

test mismatch-shift-absent {a device that the cells text does not hold is refused} -body {
    set cells [mismatch_read cells.spice]
    set ::devices [::undershoot_mismatch::read_devices $cells]
    regsub -line {^XMBG .*\n} $cells {} without
    ::undershoot_mismatch::shift_gates $without [dict create MBG 0.002]
} -returnCodes error -result {XMBG is not in the cells netlist once}

test mismatch-shift-unknown {a device that is not a transistor of ldo is refused} -body {
    set cells [mismatch_read cells.spice]
    set ::devices [::undershoot_mismatch::read_devices $cells]
    ::undershoot_mismatch::shift_gates $cells [dict create MSPARE 0.002]
} -returnCodes error -match glob -result {*MSPARE*}

test mismatch-enlarge {enlarging scales W and L by the same factor and leaves other devices as drawn} -body {
    set enlarged [::undershoot_mismatch::enlarge [mismatch_read cells.spice] {MRN1 MRP1} 2]
    set devices [::undershoot_mismatch::read_devices $enlarged]
    set result {}
    foreach name {MRN1 MRP1 MBG} {
        set l [dict get $devices $name l]
        set w [dict get $devices $name w]
        lappend result $name $l $w [format %.4f [expr {$w / $l}]]
    }
    set result
} -result {MRN1 4 4.12 1.0300 MRP1 1 9.64 9.6400 MBG 2 2.06 1.0300}

test mismatch-enlarge-absent {enlarging a device that is absent is refused} -body {
    ::undershoot_mismatch::enlarge [mismatch_read cells.spice] {MXX} 2
} -returnCodes error -result {XMXX has no l= and w= in the cells netlist}

test mismatch-sigma-of {1, 2, 3, 4 give a mean of 2.5 and a sample sigma of sqrt((2.25 + 0.25 + 0.25 + 2.25) / 3) = 1.29099, in either order} -body {
    list [lmap value [::undershoot_mismatch::sigma_of {1 2 3 4}] {format %.5f $value}] \
        [lmap value [::undershoot_mismatch::sigma_of {4 3 2 1}] {format %.5f $value}]
} -result {{2.50000 1.29099} {2.50000 1.29099}}

test mismatch-sigma-of-one {a single sample, which has no sample sigma, is refused} -body {
    ::undershoot_mismatch::sigma_of {162.7}
} -returnCodes error -match glob -result *

test mismatch-rank {devices are ranked by the size of their change at +1 sigma, whatever its sign and the order given} -body {
    set rows {
        {MRP1 pfet 4.82 0.5 3.7722 3.7722 0.91300 3.44400 -3.50600}
        {MRN1 nfet 2.06 2 1.6534 1.8583 -1.01976 -1.89500 1.87500}
        {MRP2 pfet 4.82 0.5 3.7722 3.7722 -0.97318 -3.67100 3.58500}
        {MSN nfet 28.84 2 0.4419 0.4405 0.63112 0.27800 -0.28000}
    }
    list [lmap row [::undershoot_mismatch::rank $rows] {lindex $row 0}] \
        [lmap row [::undershoot_mismatch::rank [lreverse $rows]] {lindex $row 0}]
} -result {{MRP2 MRP1 MRN1 MSN} {MRP2 MRP1 MRN1 MSN}}

test mismatch-undershoot {the undershoot is read from the print line to ten digits, not from the rounded echo} -body {
    ::undershoot_mismatch::undershoot [file join $mismatch_cases runs good]
} -result 162.68912345

test mismatch-undershoot-mode {a log without the kit's compatibility-mode line is refused} -body {
    ::undershoot_mismatch::undershoot [file join $mismatch_cases runs no_compatibility]
} -returnCodes error -match glob -result {*no_compatibility/run.log: ngspice did not run in the kit's compatibility mode}

test mismatch-undershoot-none {a log without an undershoot line gives nothing, and require refuses it} -body {
    set folder [file join $mismatch_cases runs no_undershoot]
    list [::undershoot_mismatch::undershoot $folder] [catch {::undershoot_mismatch::require $folder} message] $message
} -match glob -result {{} 1 {*no_undershoot/run.log: the run printed no undershoot}}

test mismatch-undershoot-missing {a run without a log gives nothing, and require refuses it} -body {
    set folder [file join $mismatch_cases runs never_run]
    list [::undershoot_mismatch::undershoot $folder] [catch {::undershoot_mismatch::require $folder} message] $message
} -match glob -result {{} 1 {*never_run/run.log: the run printed no undershoot}}

# Put back the globals
foreach name {kit mismatch_factor devices} {
    if {[dict exists $mismatch_saved $name]} {
        set ::$name [dict get $mismatch_saved $name]
    } else {
        unset -nocomplain ::$name
    }
}
unset -nocomplain ::kit_text
