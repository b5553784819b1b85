# Replica probes of the iq and loadstep benches

source [file join $::cumsize_root lib cumsize.tcl]
set probe_scratch [file join $::cumsize_root build tests probes]
file delete -force $probe_scratch
file mkdir $probe_scratch

# The probes that the benches used before, which reach into x1 and so work only on the schematic
set probe_references {
    iq {
        save {}
        measure {
let reference_iref = @m.x1.xmrn1.msky130_fd_pr__nfet_01v8[id]*1e9
echo reference_iref_na = $&reference_iref
        }
    }
    loadstep {
        save {
save @m.x1.xm7.msky130_fd_pr__pfet_01v8[id] @m.x1.xmbg.msky130_fd_pr__nfet_01v8[id] @m.x1.xm12.msky130_fd_pr__nfet_01v8[id]
save @m.x1.xmcn.msky130_fd_pr__nfet_01v8[id] @m.x1.xmps.msky130_fd_pr__pfet_01v8[id]
        }
        measure {
let reference_drive = @m.x1.xmbg.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm12.msky130_fd_pr__nfet_01v8[id] + @m.x1.xmcn.msky130_fd_pr__nfet_01v8[id] - @m.x1.xm7.msky130_fd_pr__pfet_01v8[id] - @m.x1.xmps.msky130_fd_pr__pfet_01v8[id]
let reference_branch = @m.x1.xmcn.msky130_fd_pr__nfet_01v8[id]
meas tran reference_idle find reference_branch at=9.9u
meas tran reference_down max reference_drive from=10u to=30u
meas tran reference_up min reference_drive from=30u to=50u
let reference_pull_down = reference_down*1e6
let reference_pull_up = -reference_up*1e6
let reference_idle_ua = reference_idle*1e6
echo reference_gate_pull_down_ua = $&reference_pull_down
echo reference_gate_pull_up_ua = $&reference_pull_up
echo reference_branch_idle_ua = $&reference_idle_ua
        }
    }
}

# Read a file whole
proc probe_read {path} {
    if {![file readable $path]} {
        error "$path is missing: run make netlists first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Split a netlist into whole lines, continuations joined and blanks collapsed
proc probe_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    lmap line $lines {regsub -all {\s+} [string trim $line] " "}
}

# Read the replicas of a netlisted bench: name to {nets model parameters control}
proc probe_replicas {bench} {
    set lines [probe_lines [probe_read [file join $::cumsize_root build ldo benches $bench.spice]]]
    set copies [dict create]
    foreach line $lines {
        if {[regexp -nocase {^b\w+_copy (\S+) 0 V = v\(([^)]+)\) m=1$} $line -> node control]} {
            dict set copies [string tolower $node] [string tolower $control]
        }
    }
    set replicas [dict create]
    foreach line $lines {
        if {![regexp -nocase {^x(\w+)_replica ((?:\S+ ){4})(\S+) (.*)$} $line -> name nets model parameters]} continue
        set controls {}
        foreach node $nets {
            set node [string tolower $node]
            if {$node eq "0"} {
                lappend controls 0
            } elseif {[dict exists $copies $node]} {
                lappend controls [dict get $copies $node]
            } else {
                error "bench $bench: the replica of $name has $node, which no source copies"
            }
        }
        dict set replicas [string toupper $name] [list $nets $model $parameters $controls]
    }
    return $replicas
}

# Read the devices of the ldo subcircuit inside a netlisted bench: name to {nets model parameters}
proc probe_devices {bench} {
    set text [probe_read [file join $::cumsize_root build ldo benches $bench.spice]]
    set first [string first "\n.subckt ldo " $text]
    set last [string first "\n.ends" $text $first]
    if {$first < 0 || $last < 0} {
        error "bench $bench holds no ldo subcircuit"
    }
    set devices [dict create]
    foreach line [probe_lines [string range $text $first $last]] {
        if {[regexp -nocase {^x(\w+) ((?:\S+ ){4})(\S+) (.*)$} $line -> name nets model parameters]} {
            dict set devices [string toupper $name] [list $nets $model $parameters]
        }
    }
    return $devices
}

# Build a bench's deck at a corner of the limits, with the old probes added
proc probe_deck {bench corner} {
    set record [cumsize::limits::corner [file join $::cumsize_root signoff ldo.limits.toml] $corner]
    set process [dict get $record process]
    set passives [expr {[dict exists $record res] ? [dict get $record res] : "nom"}]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list "* $bench at $corner with the old probes" \
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach file [list parameters_fet_$process parameters_res_$passives parameters_cap_$passives \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include \"$models/continuous/$file.spice\""
    }
    lappend lines ".include \"$models/rescap/sky130_fd_pr__model__res.model.spice\"" \
        ".param vdd=[dict get $record vdd]" ".temp [dict get $record temp]"
    set netlist [probe_read [file join $::cumsize_root build ldo benches $bench.spice]]
    foreach anchor {"\n.control\n" "\nquit\n"} {
        if {[regexp -all -- [string map {. \\.} $anchor] $netlist] != 1} {
            error "bench $bench has no single '[string trim $anchor]' line to add the old probes at"
        }
    }
    set reference [dict get $::probe_references $bench]
    set netlist [string map [list "\n.control\n" "\n.control\n[string trim [dict get $reference save]]\n" \
        "\nquit\n" "\n[string trim [dict get $reference measure]]\nquit\n"] $netlist]
    return "[join $lines \n]\n[regsub -all -line {^\*\*.*$} $netlist {}]"
}

# Run a deck in its own folder and return ngspice's output
proc probe_run {name deck} {
    set run [file join $::probe_scratch $name]
    file mkdir $run
    set channel [open [file join $run deck.spice] w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    puts "  running $name"
    set here [pwd]
    cd $run
    # Keep stderr apart, because ngspice buffers stdout and a merged note can split a figure line
    set status [catch {exec ngspice -b deck.spice 2> ngspice.err} output]
    set channel [open ngspice.err r]
    set notes [read $channel]
    close $channel
    cd $here
    set channel [open [file join $run output.txt] w]
    puts $channel $output
    close $channel
    if {$status || [regexp -line {^Error} $output] || [regexp -line {^Error} $notes]} {
        error "ngspice failed on $name: [string range $output end-400 end] [string range $notes end-400 end]"
    }
    return $output
}

# Hold each figure against the old probe's reading and return those more than limit percent apart
proc probe_disagreements {output figures limit} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> key value]} {
            dict set values $key [string trim $value]
        }
    }
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set result {}
    foreach figure $figures {
        foreach key [list $figure reference_$figure] {
            if {![dict exists $values $key]} {
                error "no $key was printed"
            }
            if {![regexp $number [dict get $values $key]]} {
                error "$key reads '[dict get $values $key]', not a number"
            }
        }
        set value [dict get $values $figure]
        set reference [dict get $values reference_$figure]
        if {$reference == 0} {
            error "reference_$figure reads 0, so no relative difference can be taken"
        }
        set difference [expr {100.0 * abs($value - $reference) / abs($reference)}]
        puts [format "  %-18s replica %-11.6g old probe %-11.6g difference %.3g%%" $figure $value $reference $difference]
        if {$difference > $limit} {
            lappend result [format "%s %.6g against %.6g (%.3g%%)" $figure $value $reference $difference]
        }
    }
    return $result
}

# Run tb_draw into a scratch folder on ldo.sch and a given netlist, and return its exit status and message
proc probe_draw {name netlist} {
    set folder [file join $::probe_scratch $name]
    file mkdir $folder
    set path [file join $folder ldo.spice]
    set channel [open $path w]
    puts -nonewline $channel $netlist
    close $channel
    set script [file join $::cumsize_root blocks ldo xschem tb_draw.tcl]
    set schematic [file join $::cumsize_root blocks ldo xschem ldo.sch]
    set status [catch {exec tclsh $script $folder $schematic $path 2>@1} message]
    puts "  [lindex [split $message \n] 0]"
    list $status [llength [glob -nocomplain -directory $folder tb_*.sch]] $message
}

# Edit the regulator's netlist with one substitution, which must apply
proc probe_netlist_edit {pattern replacement} {
    set text [probe_read [file join $::cumsize_root build ldo ldo.spice]]
    if {![regsub -line -- $pattern $text $replacement edited]} {
        error "build/ldo/ldo.spice has no line that matches $pattern"
    }
    return $edited
}

# The replicas as netlisted

test probes-replica-lines {each replica carries its device's model and parameters, and each terminal copies that device's net} -body {
    set problems {}
    set counts {}
    foreach bench {iq loadstep} {
        set replicas [probe_replicas $bench]
        set devices [probe_devices $bench]
        lappend counts $bench [lsort [dict keys $replicas]]
        dict for {name replica} $replicas {
            lassign $replica nets model parameters controls
            if {![dict exists $devices $name]} {
                lappend problems "$bench: $name has no device in x1"
                continue
            }
            lassign [dict get $devices $name] device_nets device_model device_parameters
            if {$model ne $device_model || $parameters ne $device_parameters} {
                lappend problems "$bench: $name replica '$model $parameters', device '$device_model $device_parameters'"
            }
            set ports {vin vin vout vout sns vout vref vref gnd 0}
            set expected [lmap net [string tolower $device_nets] {
                expr {[dict exists $ports $net] ? [dict get $ports $net] : "x1.$net"}
            }]
            puts "  $bench $name: terminals copy $controls"
            if {$controls ne $expected} {
                lappend problems "$bench: $name copies $controls, its device sits on $expected"
            }
        }
    }
    list $counts $problems
} -result {{iq MRN1 loadstep {M12 M7 MBG MCN MPS}} {}}

# Replicas against the old probes at tt on the schematic

test probes-iq-tt {the unit current from MRN1's replica is within 1% of the old probe at tt} -body {
    set output [probe_run iq.tt [probe_deck iq tt]]
    probe_disagreements $output iref_na 1.0
} -result {}

test probes-loadstep-tt {the gate and branch currents from the replicas are within 1% of the old probes at tt} -body {
    set output [probe_run loadstep.tt [probe_deck loadstep tt]]
    probe_disagreements $output {gate_pull_down_ua gate_pull_up_ua branch_idle_ua} 1.0
} -result {}

# The comparison's own limits and inputs

test probes-limit-inside {a reading 0.99% from the old probe holds} -body {
    probe_disagreements "iref_na = 100.99\nreference_iref_na = 100" iref_na 1.0
} -result {}

test probes-limit-past {a reading 1.01% from the old probe is reported} -body {
    llength [probe_disagreements "iref_na = 98.99\nreference_iref_na = 100" iref_na 1.0]
} -result 1

test probes-missing-figure {a figure that the bench did not print fails the comparison} -body {
    probe_disagreements "iq_ua = 4.04\nreference_iref_na = 137.2" iref_na 1.0
} -returnCodes error -result {no iref_na was printed}

test probes-garbled-figure {a figure that is no number fails the comparison} -body {
    probe_disagreements "iref_na = nan\nreference_iref_na = 137.2" iref_na 1.0
} -returnCodes error -result {iref_na reads 'nan', not a number}

# A net that the regulator lacks

test probes-missing-net {the iq bench fails when the regulator has no net VBN to copy} -body {
    set deck [probe_deck iq tt]
    set first [string first "\n.subckt ldo " $deck]
    set last [string first "\n.ends" $deck $first]
    set body [regsub -all {\mVBN\M} [string range $deck $first $last] VBIAS]
    set deck "[string range $deck 0 [expr {$first - 1}]]$body[string range $deck [expr {$last + 1}] end]"
    if {![catch {probe_run iq.no_vbn $deck} message]} {
        error "the run passed without the net VBN: [string range $message end-300 end]"
    }
    set notes [probe_read [file join $::probe_scratch iq.no_vbn ngspice.err]]
    append notes \n [probe_read [file join $::probe_scratch iq.no_vbn output.txt]]
    # KLU names the replica's own node where Sparse named the copied net, and
    # with the bench's hint on the inner net VBN it refuses the hint instead
    set floating [regexp -line {^Warning: (singular matrix: +check node (x1\.vbn|m\.xmrn1_replica\.\S+)|The needed element doesn't exist in the matrix.*\.nodeset)$} $notes line]
    set failed [regexp -line {^(Error: The operating point could not be simulated|op simulation\(s\) aborted)} $notes]
    if {$floating} {
        puts "  $line"
    }
    list $floating $failed
} -result {1 1}

# The writer's inputs

test probes-draw-stale {tb_draw stops when the netlist gives MCN a width 0.01 um from ldo.sch's} -body {
    set width [cumsize::schematic::size [file join $::cumsize_root blocks ldo xschem ldo.sch] MCN W]
    set wider [format %.2f [expr {$width + 0.01}]]
    lassign [probe_draw stale [probe_netlist_edit {^(XMCN .* W=)\S+} "\\1$wider"]] status written message
    list $status $written [string match "*gives XMCN W=$wider, but * gives MCN W=$width*" $message]
} -result {1 0 1}

test probes-draw-missing {tb_draw stops when the netlist has no MPS} -body {
    lassign [probe_draw missing [probe_netlist_edit {^XMPS .*\n} ""]] status written message
    list $status $written [string match "*has no device XMPS*" $message]
} -result {1 0 1}

test probes-draw-garbled {tb_draw stops when the line of MCN is cut short} -body {
    lassign [probe_draw garbled [probe_netlist_edit {^(XMCN \S+ \S+).*$} "\\1"]] status written message
    list $status $written [string match "*XMCN*" $message]
} -result {1 0 1}
