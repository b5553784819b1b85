#!/usr/bin/env tclsh
# LDO schematic writer

# Types out ldo.sch from the connection table below, one column of devices per
# group, each pin on a short wire to a net label. Sizes start at placeholders
# and are written by `cumsize size ldo`, so run this only when the topology
# changes, then size again.

set here [file dirname [file normalize [info script]]]
set output [expr {$argc > 0 ? [lindex $argv 0] : [file join $here ldo.sch]}]

# Groups of devices: name kind {pin net ...}
set groups {
    reference {
        MRN1 nfet {D VBN G VBN S GND B GND}
        MRN2 nfet {D VBP G VBN S NR B GND}
        RREF res {P NR M GND B GND}
        MRP1 pfet {D VBN G VBP S VIN B VIN}
        MRP2 pfet {D VBP G VBP S VIN B VIN}
        MS1 nfet {D VBP G ST S GND B GND}
        MS2 pfet {D STM G VBN S VIN B VIN}
        MS4 pfet {D ST G VBN S STM B VIN}
        MS3 nfet {D ST G VBN S GND B GND}
    }
    buffer {
        MBR nfet {D NT G VBN S GND B GND}
        M01 nfet {D VRG G VREF S NT B GND}
        M02 nfet {D N03 G VR S NT B GND}
        M03 pfet {D N03 G N03 S VIN B VIN}
        M04 pfet {D VRG G N03 S VIN B VIN}
        MR pfet {D VR G VRG S VIN B VIN}
        CB cap {c0 VRG c1 VR}
        CR cap {c0 VR c1 GND}
    }
    gmh {
        MBH nfet {D VGH G VBN S GND B GND}
        MHa pfet {D VGH G VGH S VR B VR}
        MHb pfet {D VO1 G VGH S SNS B SNS}
    }
    gml {
        MBL nfet {D VGL G VBN S GND B GND}
        MLa pfet {D VGL G VGL S SNS B SNS}
        MLb pfet {D N3 G VGL S VR B VR}
        CF cap {c0 VGL c1 SNS}
    }
    first {
        M3 nfet {D N3 G N3 S GND B GND}
        M4 nfet {D VO1 G N3 S GND B GND}
        CM cap {c0 VO1 c1 VOUT}
    }
    second {
        M5 nfet {D N6 G VO1 S GND B GND}
        M6 pfet {D N6 G N6 S VIN B VIN}
        M7 pfet {D VG G N6 S VIN B VIN}
    }
    gate {
        MBG nfet {D VG G VBN S GND B GND}
        M12 nfet {D VG G N3 S GND B GND}
        CD cap {c0 VG c1 ND}
        RD res {P ND M VIN B GND}
    }
    branch {
        MCB1 pfet {D VBC G VBP S VIN B VIN}
        MCB2 nfet {D VBC G VBC S GND B GND}
        CBC cap {c0 VBC c1 GND}
        MCN nfet {D VG G VBC S SN B GND}
        MSN nfet {D SN G VBN S GND B GND}
        MPS pfet {D VG G VBP S VIN B VIN}
        CCN cap {c0 SN c1 SNS}
        CD2 cap {c0 VG c1 SNS}
    }
    pass {
        MP pfet {D VOUT G VG S VIN B VIN}
    }
}

# Pin offsets of the kit symbols and the direction of each stub
set pins {
    nfet {D {20 -30 0 -1} G {-20 0 -1 0} S {20 30 0 1} B {20 0 1 0}}
    pfet {S {20 -30 0 -1} G {-20 0 -1 0} D {20 30 0 1} B {20 0 1 0}}
    cap {c0 {0 -30 0 -1} c1 {0 30 0 1}}
    res {P {0 -30 0 -1} M {0 30 0 1} B {-20 0 -1 0}}
}
set symbols {
    nfet sky130_fd_pr/nfet_01v8.sym
    pfet sky130_fd_pr/pfet_01v8.sym
    cap sky130_fd_pr/cap_mim_m3_1.sym
    res sky130_fd_pr/res_xhigh_po_0p35.sym
}

# Return the placeholder properties of one device
proc properties {name kind} {
    switch -- $kind {
        nfet - pfet {
            return "name=$name
W=1
L=1
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=${kind}_01v8
spiceprefix=X
"
        }
        cap {
            return "name=$name model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X"
        }
        res {
            return "name=$name
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1"
        }
    }
}

# Write the header, the ports and every group
set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
set label 0
set y -300
foreach {port symbol} {VIN iopin VOUT iopin SNS ipin VREF ipin GND iopin} {
    incr label
    lappend lines "C {devices/$symbol.sym} -400 $y 0 0 {name=p$label lab=$port}"
    incr y 40
}

set x 0
foreach {group devices} $groups {
    set y 0
    foreach {name kind connections} $devices {
        lappend lines "C {[dict get $symbols $kind]} $x $y 0 0 {[properties $name $kind]}"
        dict for {pin net} $connections {
            lassign [dict get $pins $kind $pin] dx dy sx sy
            set x0 [expr {$x + $dx}]
            set y0 [expr {$y + $dy}]
            set x1 [expr {$x0 + 20 * $sx}]
            set y1 [expr {$y0 + 20 * $sy}]
            set rotation [expr {$sx < 0 ? 0 : $sx > 0 ? 2 : $sy < 0 ? 1 : 3}]
            incr label
            lappend lines "N $x0 $y0 $x1 $y1 {lab=$net}"
            lappend lines "C {devices/lab_pin.sym} $x1 $y1 $rotation 0 {name=l$label sig_type=std_logic lab=$net}"
        }
        incr y 160
    }
    incr x 280
}

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "ldo_draw: wrote $output"
