#!/usr/bin/env tclsh
# Local-loop damping variants of the slew branch

# Writes each variant of build/ldo/ldo.spice with its own sign-off
# configuration into build/variants, and runs the loop and load-step benches
# on the schematic at the corners that bound the margins and the undershoot.
# Run from the project root after make netlists.

set variants {
    lead {}
    none {{^XCD2 .*$} {}}
    series20k {{^XCD2 .*$} {} {^XCCN SN SNS (.*)$} "XCCN NX SNS \\1\nXRCN NX SN GND sky130_fd_pr__res_xhigh_po_0p35 L=2.75 mult=1 m=1"}
    series100k {{^XCD2 .*$} {} {^XCCN SN SNS (.*)$} "XCCN NX SNS \\1\nXRCN NX SN GND sky130_fd_pr__res_xhigh_po_0p35 L=13.5 mult=1 m=1"}
    gate12k {{^XCD2 .*$} {} {^(XRD VIN ND GND \S+) L=\S+} {\1 L=2}}
    gate6k {{^XCD2 .*$} {} {^(XRD VIN ND GND \S+) L=\S+} {\1 L=1}}
}
if {[llength $argv] > 1} {
    set variants [dict filter $variants key {*}[lrange $argv 1 end]]
}
set corners [expr {$argc > 0 ? [lindex $argv 0] : "sf_hot,sf_hot_1v8,fs_cold"}]

# Read the sized netlist
set channel [open build/ldo/ldo.spice r]
set netlist [read $channel]
close $channel

foreach {name edits} $variants {
    set folder build/variants/$name
    file mkdir $folder

    # Apply the edits, each of which must match once
    set text $netlist
    foreach {pattern replacement} $edits {
        if {[regsub -line -- $pattern $text $replacement text] != 1} {
            error "variant $name: '$pattern' does not match once"
        }
    }
    set channel [open $folder/ldo.spice w]
    puts -nonewline $channel $text
    close $channel

    # Write its configuration beside it
    set channel [open signoff/ldo.toml r]
    set config [read $channel]
    close $channel
    regsub {schematic = "build/ldo/ldo.spice"} $config "schematic = \"$folder/ldo.spice\"" config
    regsub -all {\[\[fault\]\][^\[]*} $config "" config
    set channel [open $folder.toml w]
    puts -nonewline $channel $config
    close $channel

    # Run the benches
    puts "damping_variants: $name"
    catch {exec signoff sim $folder.toml loop loadstep --schematic --corner $corners -j 6 --out $folder/sim 2>@1} output
    set channel [open $folder/sim.log w]
    puts $channel $output
    close $channel
    foreach line [split $output \n] {
        if {[string match "row *" $line]} {puts "  $line"}
    }
}
