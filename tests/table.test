# gm/ID table tests

source [file join $::cumsize_root lib cumsize.tcl]
set launcher [file join $::cumsize_root bin cumsize]
set reader_cases [file join $::cumsize_root tests cases table_reader]
set tables [file join $::cumsize_root tests cases tables]
set scratch [file join $::cumsize_root build tests table]
file delete -force $scratch
file mkdir $scratch

# Run the launcher and return its exit status and output
proc run_cumsize {args} {
    set status 0
    if {[catch {exec tclsh $::launcher {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# Write a copy of the small table with lines changed
proc edit_table {name args} {
    set channel [open [file join $::reader_cases small.tsv] r]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $args {
        if {[regsub -line -- $pattern $text $replacement text] < 1} {
            error "pattern '$pattern' is not in small.tsv"
        }
    }
    set path [file join $::scratch $name.tsv]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write a copy of the small table with its rows in reverse order
proc reverse_table {} {
    set channel [open [file join $::reader_cases small.tsv] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set head [lrange $lines 0 14]
    set rows [lreverse [lrange $lines 15 end]]
    set path [file join $::scratch reversed.tsv]
    set channel [open $path w]
    puts $channel [join [concat $head $rows] \n]
    close $channel
    return $path
}

proc rounded {point} {
    dict map {key value} $point {format %.6g $value}
}

set small [cumsize::table::load [file join $reader_cases small.tsv]]

# Reader and lookup

test table-lookup-falling {gm/ID is found on the branch that runs into strong inversion} -body {
    rounded [cumsize::table::lookup $small 0.5 0.6 gmid 11.5]
} -result {vgs 0.425 idw 1.77828e-08 gmid 11.5 gmgds 37.5 cggw 3.125e-15}

test table-lookup-reversed {rows in reverse order give the same lookups} -body {
    set reversed [cumsize::table::load [reverse_table]]
    list [rounded [cumsize::table::lookup $reversed 0.5 0.6 gmid 11.5]] \
        [rounded [cumsize::table::lookup $reversed 1 0.3 vgs 0.1]]
} -result [list [rounded [cumsize::table::lookup $small 0.5 0.6 gmid 11.5]] \
    [rounded [cumsize::table::lookup $small 1 0.3 vgs 0.1]]]

test table-lookup-top-inside {gm/ID just under the greatest tabulated value is found} -body {
    format %.4f [dict get [cumsize::table::lookup $small 0.5 0.6 gmid 13.99] vgs]
} -result 0.0007

test table-lookup-top-outside {gm/ID just over the greatest tabulated value is refused} -body {
    cumsize::table::lookup $small 0.5 0.6 gmid 14.01
} -returnCodes error -match glob -result {*small.tsv: gm/ID 14.01 is outside the tabulated range 8 to 14 at L=0.5 |VDS|=0.6}

test table-lookup-bottom-inside {gm/ID just over the least tabulated value is found} -body {
    format %.4f [dict get [cumsize::table::lookup $small 0.5 0.6 gmid 8.01] vgs]
} -result 0.5995

test table-lookup-bottom-outside {gm/ID just under the least tabulated value is refused} -body {
    cumsize::table::lookup $small 0.5 0.6 gmid 7.99
} -returnCodes error -match glob -result {*gm/ID 7.99 is outside the tabulated range 8 to 14*}

test table-lookup-vgs {a lookup by |VGS| interpolates ID/W geometrically} -body {
    rounded [cumsize::table::lookup $small 1 0.3 vgs 0.1]
} -result {vgs 0.1 idw 1e-11 gmid 12.5 gmgds 55 cggw 1.5e-15}

test table-lookup-idw {a lookup by ID/W interpolates in the logarithm of the current} -body {
    rounded [cumsize::table::lookup $small 1 0.3 idw 1e-11]
} -result {vgs 0.1 idw 1e-11 gmid 12.5 gmgds 55 cggw 1.5e-15}

test table-lookup-idw-outside {an ID/W past the sweep is refused at both ends} -body {
    list [catch {cumsize::table::lookup $small 1 0.3 idw 1.01e-6} high] $high \
        [catch {cumsize::table::lookup $small 1 0.3 idw 0.99e-12} low] $low
} -match glob -result {1 {*ID/W 1.01e-6 is outside the tabulated range 1e-12 to 1e-06*} 1 {*ID/W 0.99e-12 is outside*}}

test table-lookup-vgs-outside {a |VGS| past the sweep is refused} -body {
    cumsize::table::lookup $small 1 0.3 vgs 0.61
} -returnCodes error -match glob -result {*|VGS| 0.61 is outside the tabulated range 0.000 to 0.600*}

test table-lookup-length {an L that is not tabulated is refused} -body {
    cumsize::table::lookup $small 0.7 0.3 gmid 10
} -returnCodes error -match glob -result {*small.tsv: L=0.7 is not in the table (lengths 0.5 1)}

test table-lookup-vds {a |VDS| that is not tabulated is refused} -body {
    cumsize::table::lookup $small 0.5 0.45 gmid 10
} -returnCodes error -match glob -result {*small.tsv: |VDS|=0.45 is not in the table (|VDS| 0.3 0.6)}

test table-lookup-garbled-value {a gm/ID that is not a number is refused} -body {
    cumsize::table::lookup $small 0.5 0.3 gmid ten
} -returnCodes error -match glob -result {*gmid 'ten' is not a number}

# Refusals of the reader

test table-missing {a missing table is refused} -body {
    cumsize::table::load [file join $scratch nothing.tsv]
} -returnCodes error -match glob -result {*nothing.tsv: table not found}

test table-title {a file without the title line is refused} -body {
    cumsize::table::load [edit_table title {^# gm/ID table written.*$} {# some other file}]
} -returnCodes error -match glob -result {*title.tsv:1: not a gm/ID table*}

test table-header-garbled {a header line that cannot be parsed is refused} -body {
    cumsize::table::load [edit_table garbled {^# width: 5$} {# width 5}]
} -returnCodes error -match glob -result {*garbled.tsv:6: header line '# width 5' cannot be parsed}

test table-header-unknown {an unknown header key is refused} -body {
    cumsize::table::load [edit_table unknown {^# width: 5$} {# breadth: 5}]
} -returnCodes error -match glob -result {*unknown.tsv:6: unknown header key 'breadth'}

test table-header-missing {a header without the model section is refused} -body {
    cumsize::table::load [edit_table nosection {^# section: tt\n} {}]
} -returnCodes error -match glob -result {*nosection.tsv: header has no 'section'}

test table-columns {a changed column line is refused} -body {
    cumsize::table::load [edit_table columns {^L\(um\)\t} "L\t"]
} -returnCodes error -match glob -result {*columns.tsv:15: column line *}

test table-row-short {a row with a field missing is refused} -body {
    cumsize::table::load [edit_table short {^0\.5\t0\.3\t0\.200\t1e-10\t11\t60\t2e-15$} "0.5\t0.3\t0.200\t1e-10\t11\t60"]
} -returnCodes error -match glob -result {*short.tsv:17: row * has 6 fields, not 7}

test table-row-word {a row holding a word is refused} -body {
    cumsize::table::load [edit_table word {^0\.5\t0\.3\t0\.200\t1e-10\t11\t} "0.5\t0.3\t0.200\t1e-10\televen\t"]
} -returnCodes error -match glob -result {*word.tsv:17: row * holds 'eleven', not a number}

test table-row-missing {a sweep with a row missing is refused} -body {
    cumsize::table::load [edit_table missing {^1\t0\.6\t0\.400\t.*\n} {}]
} -returnCodes error -match glob -result {*missing.tsv: L=1 |VDS|=0.6 has 3 rows, not 4}

test table-row-stray {rows at an L that the header does not list are refused} -body {
    cumsize::table::load [edit_table stray {^# lengths: 0\.5 1$} {# lengths: 0.5}]
} -returnCodes error -match glob -result {*stray.tsv: rows for L=1 |VDS|=* are not in the header}

test table-row-absent {an L of the header without rows is refused} -body {
    cumsize::table::load [edit_table absent {^# lengths: 0\.5 1$} {# lengths: 0.5 1 2}]
} -returnCodes error -match glob -result {*absent.tsv: no rows for L=2 |VDS|=0.3}

# The command

test table-device-nokit {an unknown device fails before any simulation} -body {
    file delete -force [file join $::cumsize_root build table]
    lassign [run_cumsize table -device nokit -L 0.5 -corner tt -out $scratch] status output
    list $status [string match "*unknown device 'nokit'*" $output] \
        [file exists [file join $::cumsize_root build table]] [file exists [file join $scratch nokit.tt.tsv]]
} -result {1 1 0 0}

test table-device-absent {a device name of the right form that the kit lacks is refused} -body {
    lassign [run_cumsize table -device sky130_fd_pr__pfet_01v8_nokit -L 0.5 -corner tt -out $scratch] status output
    list $status [string match "*unknown device 'sky130_fd_pr__pfet_01v8_nokit'*" $output]
} -result {1 1}

test table-kit-nokit {a kit that is not under PDK_ROOT is refused} -body {
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) nokit
    lassign [run_cumsize table -device sky130_fd_pr__nfet_01v8 -L 0.5 -corner tt -out $scratch] status output
    if {$saved eq ""} {unset ::env(PDK)} else {set ::env(PDK) $saved}
    list $status [string match "*kit nokit has no combined model library*" $output]
} -result {1 1}

test table-corner-unknown {an unknown corner is refused with the known ones} -body {
    lassign [run_cumsize table -device sky130_fd_pr__nfet_01v8 -L 0.5 -corner nokit_hot -out $scratch] status output
    list $status [string match "*unknown corner 'nokit_hot': expected one of ff, ff_cold, ff_hot, fs,*" $output]
} -result {1 1}

test table-length-garbled {a length that is not a number is refused} -body {
    lassign [run_cumsize table -device sky130_fd_pr__nfet_01v8 -L {0.5 long} -corner tt -out $scratch] status output
    list $status [string match "*length 'long' is not a channel length*" $output]
} -result {1 1}

test table-option-unknown {an unknown option is refused} -body {
    lassign [run_cumsize table -device sky130_fd_pr__nfet_01v8 -L 0.5 -corner tt -width 3] status output
    list $status [string match "*unknown option '-width'*" $output]
} -result {1 1}

test table-corners {corner names of the limits set the temperature, a bare process runs at 27 C} -body {
    set limits [file join $::cumsize_root signoff ldo.limits.toml]
    lmap name {ss_cold ff_hot sf tt} {
        set corner [cumsize::limits::corner $limits $name]
        list [dict get $corner process] [dict get $corner temp]
    }
} -result {{ss -40} {ff 125} {sf 27} {tt 27}}

# Run the command with a stand-in ngspice first on PATH
proc run_with_ngspice {folder args} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::cumsize_root tests cases fake_ngspice $folder]:$saved
    set result [run_cumsize {*}$args]
    set ::env(PATH) $saved
    return $result
}

test table-ngspice-fails {a failed ngspice run fails the command and writes no table} -body {
    lassign [run_with_ngspice failing table -device sky130_fd_pr__nfet_01v8 -L 0.5 -corner tt -out $scratch] status output
    list $status [string match "*ngspice failed on sky130_fd_pr__nfet_01v8 at tt*" $output] \
        [file exists [file join $scratch sky130_fd_pr__nfet_01v8.tt.tsv]]
} -result {1 1 0}

test table-ngspice-short {a sweep whose output is short fails the command and writes no table} -body {
    lassign [run_with_ngspice short table -device sky130_fd_pr__nfet_01v8 -L 0.5 -corner tt -out $scratch] status output
    list $status [string match "*sweep1.txt: the sweep has 3 points, not 91*" $output] \
        [file exists [file join $scratch sky130_fd_pr__nfet_01v8.tt.tsv]]
} -result {1 1 0}

# Second simulation of the committed tables

# Run an ngspice .op of one device and return gm/ID, ID/W, gm/gds and Cgg/W
proc operating_point {device type length vgs vds} {
    set run [file join $::scratch op.$device]
    file delete -force $run
    file mkdir $run
    set sign [expr {$type eq "p" ? -1 : 1}]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set probe "@m.x1.m$device"
    set channel [open [file join $run op.spice] w]
    puts $channel "* operating point of $device
.lib \"$library\" tt
.temp 27
Vgate gate 0 [expr {$sign * $vgs}]
Vdrain drain 0 [expr {$sign * $vds}]
X1 drain gate 0 0 $device L=$length W=5 nf=1
.control
op
echo \"id = \$&$probe\[id\]\"
echo \"gm = \$&$probe\[gm\]\"
echo \"gds = \$&$probe\[gds\]\"
echo \"cgg = \$&$probe\[cgg\]\"
quit
.endc
.end"
    close $channel
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set here [pwd]
    cd $run
    # Keep stderr apart, because ngspice buffers stdout and a merged note can split a figure line
    set status [catch {exec ngspice -b op.spice 2> ngspice.err} output]
    set channel [open ngspice.err r]
    append output \n [read $channel]
    close $channel
    cd $here
    if {$status} {
        error "ngspice .op of $device failed: $output"
    }
    foreach name {id gm gds cgg} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> $name] || ![string is double -strict [set $name]]} {
            error "ngspice .op of $device printed no $name"
        }
    }
    set id [expr {abs($id)}]
    return [dict create gmid [expr {$gm / $id}] idw [expr {$id / 5.0}] \
        gmgds [expr {$gm / $gds}] cggw [expr {$cgg / 5.0}]]
}

# Compare a table lookup with the operating point; return the misses over 2%
proc compare_with_op {device type length vds gmid} {
    set table [cumsize::table::load [file join $::tables $device.tt.tsv]]
    set point [cumsize::table::lookup $table $length $vds gmid $gmid]
    set op [operating_point $device $type $length [dict get $point vgs] $vds]
    set misses {}
    foreach key {gmid idw gmgds cggw} {
        set error [expr {abs([dict get $point $key] / [dict get $op $key] - 1)}]
        puts [format "  %s L=%g |VDS|=%g |VGS|=%.4f %-6s table %.5g op %.5g (%.2f%%)" $device $length $vds \
            [dict get $point vgs] $key [dict get $point $key] [dict get $op $key] [expr {100 * $error}]]
        if {$error > 0.02} {
            lappend misses $key
        }
    }
    return $misses
}

test table-op-nfet {the nfet_01v8 table lies within 2% of ngspice's operating point between grid points} -body {
    compare_with_op sky130_fd_pr__nfet_01v8 n 0.5 0.6 12
} -result {}

test table-op-pfet {the pfet_01v8 table lies within 2% of ngspice's operating point between grid points} -body {
    compare_with_op sky130_fd_pr__pfet_01v8 p 0.15 0.2 9
} -result {}
