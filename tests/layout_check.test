# Tests of the layout check (blocks/ldo/klayout/layout_check.py)
#
# Each damaged copy of build/ldo/ldo.gds is made by tests/layout_check_plant.py, and
# each must fail; the built layout passes.

set check_script [file join $::cumsize_root blocks ldo klayout layout_check.py]
set plant_script [file join $::cumsize_root tests layout_check_plant.py]
set built_gds [file join $::cumsize_root build ldo ldo.gds]
set built_log [file join $::cumsize_root build ldo ldo.magic.log]
set sized_sch [file join $::cumsize_root blocks ldo xschem ldo.sch]
set check_scratch [file join $::cumsize_root build tests layout_check]
file delete -force $check_scratch
file mkdir $check_scratch
if {![info exists ::env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set: the layout check needs the Python that has klayout"
}

# Run the check and return its exit status and output
proc layout_check {gds {schematic ""} {log ""}} {
    if {$schematic eq ""} {set schematic $::sized_sch}
    if {$log eq ""} {set log $::built_log}
    set status 0
    if {[catch {exec $::env(PYTHON_EXE) $::check_script $gds $schematic $log 2>@1} text options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $text]
}

# Make one damaged copy of the built layout and return its path
proc plant {case} {
    set copy [file join $::check_scratch $case.gds]
    file delete -force $copy
    exec $::env(PYTHON_EXE) $::plant_script $case $::built_gds $copy
    return $copy
}

# Write a copy of the drawing log with VG's drawn length on one layer replaced
proc log_with {name layer value} {
    set channel [open $::built_log r]
    set text [read $channel]
    close $channel
    set count [regsub -line "^ldo: VG drawn on $layer over \\S+ um\$" $text "ldo: VG drawn on $layer over $value um" text]
    if {$count != 1} {error "the drawing log has $count lines of VG on $layer"}
    set path [file join $::check_scratch $name.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Measured length of VG on met2, read from a passing run
proc measured_met2 {} {
    lassign [layout_check $::built_gds] status text
    if {![regexp {VG on met2 in the top cell ([0-9.]+) um} $text -> length]} {
        error "the check printed no length of VG on met2"
    }
    return $length
}

test layout-check-built {the built layout passes, and the check prints what it found} -body {
    lassign [layout_check $built_gds] status text
    list $status [regexp {VG is one net} $text] [regexp {100 gate fingers in ldo_pass, MP has nf = 100} $text] \
        [regexp {n-tap ring closed .* on VIN} $text] [regexp {p-tap ring closed .* on GND} $text] \
        [regexp {exception ldo_caps at} $text] [regexp {layout check: PASS} $text]
} -result {0 1 1 1 1 1 1}

# The planted copies: what each one changes is said in tests/layout_check_plant.py
foreach {case expected} {
    vg_label     {VG labels lie on 0 nets}
    pass_renamed {holds 0 instances of ldo_pass}
    ring_cut     {n-tap ring around the pass fingers is not closed: gap at}
    shield_cut   {VG without shield at}
    shield_via   {not connected to the VIN pin}
    crossing     {net NEW crosses between VG and its shield}
    empty_top    {top cell ldo is empty}
    truncated    {cannot read the layout}
} {
    test layout-check-$case "the copy '$case' fails with '$expected'" -body {
        lassign [layout_check [plant $case]] status text
        list $status [string match "*$expected*" $text] [regexp {layout check: PASS} $text]
    } -result {1 1 0}
}

test layout-check-missing-gds {a GDS that does not exist fails} -body {
    lassign [layout_check [file join $check_scratch none.gds]] status text
    list $status [string match "*cannot read the layout*" $text]
} -result {1 1}

test layout-check-fingers {a schematic whose MP has another nf fails on the finger count} -body {
    set channel [open $sized_sch r]
    set text [read $channel]
    close $channel
    regsub {(\{name=MP\n(?:[^\n]*\n)*?)nf=100} $text {\1nf=98} text
    set path [file join $check_scratch nf98.sch]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lassign [layout_check $built_gds $path] status output
    list $status [string match "*100 gate fingers in ldo_pass, but MP has nf = 98*" $output]
} -result {1 1}

test layout-check-no-schematic {a missing schematic fails} -body {
    lassign [layout_check $built_gds [file join $check_scratch none.sch]] status text
    list $status [string match "*cannot read the schematic*" $text]
} -result {1 1}

test layout-check-length-over {a drawn length 5.1% under the measured one fails} -body {
    set drawn [format %.4f [expr {[measured_met2] / 1.051}]]
    lassign [layout_check $built_gds "" [log_with over metal2 $drawn]] status text
    list $status [string match "*VG on met2 measures*beyond 5%*" $text]
} -result {1 1}

test layout-check-length-within {a drawn length 4.9% under the measured one passes} -body {
    set drawn [format %.4f [expr {[measured_met2] / 1.049}]]
    lassign [layout_check $built_gds "" [log_with within metal2 $drawn]] status text
    list $status [regexp {layout check: PASS} $text]
} -result {0 1}

test layout-check-length-above {a drawn length 5.1% over the measured one fails} -body {
    set drawn [format %.4f [expr {[measured_met2] / 0.949}]]
    lassign [layout_check $built_gds "" [log_with above metal2 $drawn]] status text
    list $status [string match "*VG on met2 measures*beyond 5%*" $text]
} -result {1 1}

test layout-check-length-garbled {a drawn length that is not a number fails} -body {
    lassign [layout_check $built_gds "" [log_with garbled metal3 12..5]] status text
    list $status [string match "*is not a number*" $text]
} -result {1 1}

test layout-check-length-missing {a drawing log without VG's met3 length fails} -body {
    set channel [open $built_log r]
    set text [read $channel]
    close $channel
    regsub -line {^ldo: VG drawn on metal3 .*$} $text {} text
    set path [file join $check_scratch missing.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lassign [layout_check $built_gds "" $path] status output
    list $status [string match "*printed no drawn length of VG on metal3*" $output]
} -result {1 1}

test layout-check-crossing-area {the overlap of a crossing track is its width times VG's run: 0.40 um for NEW against 0.44 um for VO1} -body {
    lassign [layout_check [plant crossing]] status text
    regexp {NEW on met3, ([0-9.]+) um2} $text -> new
    regexp {VO1 on met3, ([0-9.]+) um2} $text -> vo1
    expr {abs($new / $vo1 - 0.40 / 0.44) < 0.01}
} -result 1
