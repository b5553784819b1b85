# Layout script tests

source [file join $::cumsize_root lib schematic.tcl]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set scratch [file join $::cumsize_root build tests layout]
file delete -force $scratch
file mkdir $scratch

# Write a copy of a cell's schematic with property lines changed
proc edit_schematic {cell name args} {
    set source [file join $::cumsize_root blocks ldo xschem $cell.sch]
    set channel [open $source r]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $args {
        if {[regsub -line -- $pattern $text $replacement text] != 1} {
            error "pattern '$pattern' is not in $source exactly once"
        }
    }
    set path [file join $::scratch $name.sch]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run a cell's layout script on a schematic and return status, output and whether GDS was written
proc draw_cell {cell schematic name} {
    set output [file join $::scratch $name.gds]
    file delete -force $output
    set script [file join $::cumsize_root blocks ldo magic $cell.tcl]
    set ::env(CUMSIZE_SCHEMATIC) $schematic
    set ::env(CUMSIZE_LAYOUT) $output
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $::magicrc $script <@ [open /dev/null] 2>@1} text options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    unset ::env(CUMSIZE_SCHEMATIC) ::env(CUMSIZE_LAYOUT)
    return [list $status $text [file exists $output]]
}

test layout-pass-drawn {the pass array is drawn from its schematic} -body {
    lassign [draw_cell ldo_pass [file join $::cumsize_root blocks ldo xschem ldo_pass.sch] pass_drawn] status text written
    list $status $written [regexp {Magic DRC errors 0} $text]
} -result {0 1 1}

test layout-foreign-variables {SCHEMATIC and OUTPUT set empty by another tool leave the drawing alone} -body {
    set ::env(SCHEMATIC) ""
    set ::env(OUTPUT) ""
    set result [draw_cell ldo_pass [file join $::cumsize_root blocks ldo xschem ldo_pass.sch] pass_foreign]
    unset ::env(SCHEMATIC) ::env(OUTPUT)
    lassign $result status text written
    list $status $written
} -result {0 1}

test layout-empty-setting {an empty CUMSIZE_SCHEMATIC is refused by name} -body {
    lassign [draw_cell ldo_pass "" pass_empty] status text written
    list $status $written [string match "*CUMSIZE_SCHEMATIC is set in the environment but empty*" $text]
} -result {1 0 1}

foreach property {W L nf} {
    test layout-pass-missing-$property "the pass array refuses a schematic without $property" -body {
        set path [edit_schematic ldo_pass pass_no_$property "^$property=\\S+\$" ""]
        lassign [draw_cell ldo_pass $path pass_no_$property] status text written
        list $status $written [string match "*instance MP has no property $property*" $text]
    } -result {1 0 1}
}

test layout-pass-garbled-width {the pass array refuses a width that is not a number} -body {
    set path [edit_schematic ldo_pass pass_garbled {^W=\S+$} "W=1O00"]
    lassign [draw_cell ldo_pass $path pass_garbled] status text written
    list $status $written [string match "*instance MP property W is '1O00', not a positive number*" $text]
} -result {1 0 1}

test layout-pass-narrow-finger {a finger just under 1.66 um is refused} -body {
    set fingers [cumsize::schematic::count [file join $::cumsize_root blocks ldo xschem ldo_pass.sch] MP nf]
    set path [edit_schematic ldo_pass pass_narrow {^W=\S+$} "W=[format %.2f [expr {1.65 * $fingers}]]"]
    lassign [draw_cell ldo_pass $path pass_narrow] status text written
    list $status $written [string match "*finger width W/nf = 1.65* um is under the 1.66 um*" $text]
} -result {1 0 1}

test layout-pass-finger-inside {a finger of 1.7 um is drawn clean} -body {
    set fingers [cumsize::schematic::count [file join $::cumsize_root blocks ldo xschem ldo_pass.sch] MP nf]
    set path [edit_schematic ldo_pass pass_inside {^W=\S+$} "W=[format %.2f [expr {1.7 * $fingers}]]"]
    lassign [draw_cell ldo_pass $path pass_inside] status text written
    list $status $written [regexp {Magic DRC errors 0} $text]
} -result {0 1 1}

test layout-pass-odd-fingers {a finger count that no row split serves is refused} -body {
    set path [edit_schematic ldo_pass pass_odd {^nf=\S+$} "nf=201"]
    lassign [draw_cell ldo_pass $path pass_odd] status text written
    list $status $written [string match "*nf = 201 cannot be split into rows*" $text]
} -result {1 0 1}

test layout-pair-drawn {the common-gate pairs are drawn from their schematic} -body {
    lassign [draw_cell ldo_cgpair [file join $::cumsize_root blocks ldo xschem ldo_cgpair.sch] pair_drawn] status text written
    list $status $written [regexp {Magic DRC errors 0} $text]
} -result {0 1 1}

test layout-pair-missing-width {the pairs refuse a schematic without W on MLa} -body {
    set path [edit_schematic ldo_cgpair pair_no_w {(name=MLa\n)W=\S+\n} {\1}]
    lassign [draw_cell ldo_cgpair $path pair_no_w] status text written
    list $status $written [string match "*instance MLa has no property W*" $text]
} -result {1 0 1}

test layout-pair-garbled-length {the pairs refuse a length that is not a number on MHb} -body {
    set path [edit_schematic ldo_cgpair pair_garbled {(name=MHb\nW=\S+\n)L=\S+} {\1L=0,5}]
    lassign [draw_cell ldo_cgpair $path pair_garbled] status text written
    list $status $written [string match "*instance MHb property L is '0,5', not a positive number*" $text]
} -result {1 0 1}

test layout-pair-unequal {a pair of unequal widths is refused, whichever device is wider} -body {
    set results {}
    foreach device {MHa MHb} {
        set path [edit_schematic ldo_cgpair pair_unequal_$device "(name=$device\\n)W=\\S+" {\1W=20}]
        lassign [draw_cell ldo_cgpair $path pair_unequal_$device] status text written
        lappend results $status $written [string match "*MHa and MHb must have the same W, L and nf*" $text]
    }
    set results
} -result {1 0 1 1 0 1}

test layout-pair-narrow-finger {a finger just under 2.77 um is refused} -body {
    set edits {}
    foreach device {MHa MHb MLa MLb} {lappend edits "(name=$device\\n)W=\\S+" {\1W=11.04}}
    set path [edit_schematic ldo_cgpair pair_narrow {*}$edits]
    lassign [draw_cell ldo_cgpair $path pair_narrow] status text written
    list $status $written [string match "*W/nf = 2.76 um is under the 2.77 um*" $text]
} -result {1 0 1}

test layout-pair-finger-inside {a finger of 2.78 um is drawn clean} -body {
    set edits {}
    foreach device {MHa MHb MLa MLb} {lappend edits "(name=$device\\n)W=\\S+" {\1W=11.12}}
    set path [edit_schematic ldo_cgpair pair_inside {*}$edits]
    lassign [draw_cell ldo_cgpair $path pair_inside] status text written
    list $status $written [regexp {Magic DRC errors 0} $text]
} -result {0 1 1}

test layout-pair-odd-fingers {an odd finger count is refused} -body {
    set edits {}
    foreach device {MHa MHb MLa MLb} {lappend edits "(name=$device\\n(?:.*\\n)\{2\})nf=\\S+" {\1nf=3}}
    set path [edit_schematic ldo_cgpair pair_odd {*}$edits]
    lassign [draw_cell ldo_cgpair $path pair_odd] status text written
    list $status $written [string match "*nf = 3 is odd*" $text]
} -result {1 0 1}

test layout-res-drawn {the resistors are drawn from their schematic} -body {
    lassign [draw_cell ldo_res [file join $::cumsize_root blocks ldo xschem ldo_res.sch] res_drawn] status text written
    list $status $written [regexp {Magic DRC errors 0} $text]
} -result {0 1 1}

test layout-res-missing-length {the resistors refuse a schematic without L on RREF} -body {
    set path [edit_schematic ldo_res res_no_l {(name=RREF\n)L=\S+\n} {\1}]
    lassign [draw_cell ldo_res $path res_no_l] status text written
    list $status $written [string match "*instance RREF has no property L*" $text]
} -result {1 0 1}

test layout-res-garbled-length {the resistors refuse a length that is not a number on RD} -body {
    set path [edit_schematic ldo_res res_garbled {(name=RD\n)L=\S+} {\1L=9um}]
    lassign [draw_cell ldo_res $path res_garbled] status text written
    list $status $written [string match "*instance RD property L is '9um', not a positive number*" $text]
} -result {1 0 1}

test layout-res-other-length {a resized RREF is drawn clean at its new length} -body {
    set path [edit_schematic ldo_res res_other {(name=RREF\n)L=\S+} {\1L=120}]
    lassign [draw_cell ldo_res $path res_other] status text written
    list $status $written [regexp {Magic DRC errors 0} $text]
} -result {0 1 1}

test layout-caps-drawn {the capacitors are drawn from their schematic} -body {
    lassign [draw_cell ldo_caps [file join $::cumsize_root blocks ldo xschem ldo_caps.sch] caps_drawn] status text written
    list $status $written [regexp {Magic DRC errors 0} $text]
} -result {0 1 1}

test layout-caps-garbled-width {the capacitors refuse a width that is not a number on CF} -body {
    set path [edit_schematic ldo_caps caps_garbled {(name=CF model=cap_mim_m3_1 )W=\S+} {\1W=16.0x}]
    lassign [draw_cell ldo_caps $path caps_garbled] status text written
    list $status $written [string match "*instance CF property W is '16.0x', not a positive number*" $text]
} -result {1 0 1}

test layout-caps-missing-count {the capacitors refuse a schematic without MF on CM} -body {
    set path [edit_schematic ldo_caps caps_no_mf {(name=CM model=cap_mim_m3_1 W=\S+ L=\S+) MF=\S+} {\1}]
    lassign [draw_cell ldo_caps $path caps_no_mf] status text written
    list $status $written [string match "*instance CM has no property MF*" $text]
} -result {1 0 1}

test layout-caps-side-limits {a side just past 30 um is refused and one of 30 um is drawn clean} -body {
    set results {}
    foreach {name side} {caps_wide 30.01 caps_widest 30} {
        set path [edit_schematic ldo_caps $name {(name=CCN model=cap_mim_m3_1 )W=\S+ L=\S+} "\\1W=$side L=$side"]
        lassign [draw_cell ldo_caps $path $name] status text written
        lappend results $status $written [expr {[string match "*side $side um is outside the 2 to 30 um*" $text] || [regexp {Magic DRC errors 0} $text]}]
    }
    set results
} -result {1 0 1 0 1 1}

test layout-core-drawn {the core is drawn from its schematic} -body {
    lassign [draw_cell ldo_core [file join $::cumsize_root blocks ldo xschem ldo_core.sch] core_drawn] status text written
    list $status $written [regexp {Magic DRC errors 0} $text]
} -result {0 1 1}

test layout-core-garbled-width {the core refuses a width that is not a number on MR} -body {
    set path [edit_schematic ldo_core core_garbled {(name=MR\n)W=\S+} {\1W=94.56.1}]
    lassign [draw_cell ldo_core $path core_garbled] status text written
    list $status $written [string match "*instance MR property W is '94.56.1', not a positive number*" $text]
} -result {1 0 1}

test layout-core-unequal-pair {an input pair of unequal lengths is refused, whichever device is longer} -body {
    set results {}
    foreach device {M01 M02} {
        set path [edit_schematic ldo_core core_unequal_$device "(name=$device\\nW=\\S+\\n)L=\\S+" {\1L=12}]
        lassign [draw_cell ldo_core $path core_unequal_$device] status text written
        lappend results $status $written [string match "*M01 and M02 must have the same W, L and nf*" $text]
    }
    set results
} -result {1 0 1 1 0 1}

test layout-core-copy {an M7 whose finger no longer copies M6 is refused} -body {
    set path [edit_schematic ldo_core core_copy {(name=M7\nW=\S+\n)L=\S+} {\1L=0.3}]
    lassign [draw_cell ldo_core $path core_copy] status text written
    list $status $written [string match "*M7 fingers*must copy M6*" $text]
} -result {1 0 1}

test layout-mirrors-drawn {the mirrors are drawn from their schematic} -body {
    lassign [draw_cell ldo_mirrors [file join $::cumsize_root blocks ldo xschem ldo_mirrors.sch] mirrors_drawn] status text written
    list $status $written [regexp {Magic DRC errors 0} $text]
} -result {0 1 1}

test layout-mirrors-garbled-width {the mirrors refuse a width that is not a number on MBG} -body {
    set path [edit_schematic ldo_mirrors mirrors_garbled {(name=MBG\n)W=\S+} {\1W=14,42}]
    lassign [draw_cell ldo_mirrors $path mirrors_garbled] status text written
    list $status $written [string match "*instance MBG property W is '14,42', not a positive number*" $text]
} -result {1 0 1}

test layout-mirrors-finger {a sink whose finger differs from MRN1's is refused} -body {
    set fingers [cumsize::schematic::count [file join $::cumsize_root blocks ldo xschem ldo_mirrors.sch] MSN nf]
    set path [edit_schematic ldo_mirrors mirrors_finger {(name=MSN\n)W=\S+} "\\1W=[format %.2f [expr {2.1 * $fingers}]]"]
    lassign [draw_cell ldo_mirrors $path mirrors_finger] status text written
    list $status $written [string match "*instance MSN finger width W/nf = 2.1000 um differs from MRN1's 2.0600 um*" $text]
} -result {1 0 1}

test layout-mirrors-length {a mirror copy whose length differs from its reference is refused} -body {
    set path [edit_schematic ldo_mirrors mirrors_length {(name=M12\nW=\S+\n)L=\S+} {\1L=1.5}]
    lassign [draw_cell ldo_mirrors $path mirrors_length] status text written
    list $status $written [string match "*instance M12 L = 1.5 um differs from*" $text]
} -result {1 0 1}

# Run the top-level script on a folder of drawn cells
proc draw_top {cells name} {
    set output [file join $::scratch $name.gds]
    file delete -force $output
    set ::env(CUMSIZE_CELLS) $cells
    set ::env(CUMSIZE_LAYOUT) $output
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $::magicrc [file join $::cumsize_root blocks ldo magic ldo.tcl] <@ [open /dev/null] 2>@1} text options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    unset ::env(CUMSIZE_CELLS) ::env(CUMSIZE_LAYOUT)
    return [list $status $text [file exists $output]]
}

# Copy the drawn cells into the scratch folder
proc copy_cells {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [file join $::cumsize_root build ldo magic] $folder
    file delete -force [file join $folder ldo]
    return $folder
}

test layout-top-drawn {the whole regulator is assembled from its cells} -body {
    lassign [draw_top [copy_cells top_cells] top_drawn] status text written
    list $status $written [regexp {Magic DRC errors 0} $text] [regexp {VG drawn on metal2 over [0-9.]+ um} $text]
} -result {0 1 1 1}

test layout-top-missing-cell {the top level refuses a cell that is not drawn} -body {
    set folder [copy_cells top_missing]
    file delete [file join $folder ldo_res ldo_res.mag]
    lassign [draw_top $folder top_missing] status text written
    list $status $written [string match "*cell ldo_res is not drawn*" $text]
} -result {1 0 1}

test layout-top-missing-port {the top level refuses a cell without one of its ports} -body {
    set folder [copy_cells top_port]
    set path [file join $folder ldo_pass ldo_pass.mag]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all -line {^rlabel metal2 .* VG\n(port .*\n)?} $text {} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lassign [draw_top $folder top_port] status text written
    list $status $written [string match "*cell ldo_pass has no port VG*" $text]
} -result {1 0 1}
