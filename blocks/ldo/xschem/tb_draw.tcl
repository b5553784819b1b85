#!/usr/bin/env tclsh
# LDO testbench writer

# Types out tb_NAME.sch for every bench below: the regulator's symbol, the
# sources as kit-free xschem devices, the replicas of probed devices, and a
# code block with the bench's parameters and .control measurements. The
# measurement lines shared with the tests (margins.ngspice, ring.ngspice) are
# read from blocks/ldo/benches.

set here [file dirname [file normalize [info script]]]
set shared [file join [file dirname $here] benches]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root lib schematic.tcl]
source [file join $root lib xschem.tcl]

# Output folder, sized schematic and its netlist, each optional
set output [expr {$argc > 0 ? [lindex $argv 0] : $here}]
set schematic [expr {$argc > 1 ? [lindex $argv 1] : [file join $here ldo.sch]}]
set netlist [expr {$argc > 2 ? [lindex $argv 2] : [file join $root build ldo ldo.spice]}]

# Read one shared measurement file
proc shared {name} {
    set channel [open [file join $::shared $name.ngspice] r]
    set text [read $channel]
    close $channel
    return [string trimright $text \n]
}

# Sources and loads of each bench: name symbol value {pin net ...}
set common {
    VREF vsource 1.2 {p vref m 0}
}
set load_sink {
    ILOAD isource {dc {iload}} {p vout m 0}
    CL capa {{cload}} {p vout m 0}
}

# Return a source whose corners hold the time step to step seconds after each start
#   The tran runs with a 20 ns ceiling, and ngspice lands a time point on every
#   corner of a PWL source, so VOUT's dip after each load edge is still read
#   at 1 ns, as a 1 ns ceiling over the whole run would read it.
proc ticks {starts step count} {
    set corners [list 0 0]
    foreach start $starts {
        for {set k 0} {$k <= $count} {incr k} {
            lappend corners [format %.12g [expr {$start + $k * $step}]] 0
        }
    }
    set lines {}
    for {set i 0} {$i < [llength $corners]} {incr i 20} {
        lappend lines "+ [join [lrange $corners $i [expr {$i + 19}]] { }]"
    }
    return "VTICK tick 0 pwl(\n[join $lines \n]\n+ )\nRTICK tick 0 1k\n"
}

set benches [dict create]

# loop: Tian probe between VOUT and SNS, then a small load kick
dict set benches loop sns sns
dict set benches loop devices [concat $common {
    VIN vsource {{vdd}} {p vin m 0}
    ILOAD isource {dc {iload} pwl(0 {iload} 2u {iload} 2.01u {1.1*iload})} {p vout m 0}
    CL capa {{cload}} {p vout m 0}
    Vtian vsource {dc 0 ac 0} {p sns m vout}
    Itian isource {dc 0 ac 0} {p 0 m sns}
}]
dict set benches loop control "set num_threads=1

* Run the Tian probe: voltage injection, then current injection
alter @vtian\[acmag\] = 1
alter @itian\[acmag\] = 0
ac dec 50 1 10g
set voltage_plot = \$curplot
alter @vtian\[acmag\] = 0
alter @itian\[acmag\] = 1
ac dec 50 1 10g
let vx1 = {\$voltage_plot}.v(sns)
let ix1 = {\$voltage_plot}.i(vtian)
let vx2 = v(sns)
let ix2 = i(vtian)
let tl = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
wrdata loopgain.txt tl

[shared margins]

* Kick the load by 10% and time the window from the lowest crossing
set window = 20e-6
if unity_first > 0
  let window_guess = max(20e-6, 10/unity_first)
  set window = \$&window_guess
end
let window_s = \$window
let kick_s = 2e-6
let tran_stop = kick_s + window_s
let tran_step = window_s/1000
tran \$&tran_step \$&tran_stop
let window_s = \$window
let kick_s = 2e-6
let ring_v = v(vout)

[shared ring]"

# dc: VOUT at both loads and at both ends of VIN, each point solved afresh and confirmed
dict set benches dc sns vout
dict set benches dc devices [concat $common {VIN vsource {{vdd}} {p vin m 0}} $load_sink {
    IKICK isource {dc 0 pwl(0 0 1u 0 1.1u 0 2u 0 2.1u 0)} {p vout m 0}
}]
dict set benches dc control {set num_threads=1
option noinit

* Turn off the transient fallback of op
* When Newton fails, ngspice otherwise hands back the state at the end of a
* 10 us transient as the operating point. That state is no DC solution: one
* mismatch sample at ss_cold read 1.131 V there for a true 1.187 V.
optran 1 0 1 0 10u 0

* List the points: the corner's VIN and both ends of the range, at 50 uA and 10 mA
let corner_vin = @vin[dc]
set vin_list = ( $&corner_vin $&corner_vin 1.4 1.4 1.8 1.8 )
set load_list = ( 0.05 10 0.05 10 0.05 10 )
set unconfirmed = 0

* Solve every point once; at a corner whose VIN is 1.4 V the first two points
* are the next two, so those are copied rather than solved again
let same_vin = abs(corner_vin - 1.4) lt 1e-9
set repeated = $&same_vin
foreach point 1 2 3 4 5 6
  set vin = $vin_list[$point]
  set load_ma = $load_list[$point]
  let load = $load_ma*1e-3
  set load = $&load
  set copied = 0
  if $repeated = 1
    if $point = 3
      set vout_3 = $vout_1
      set plot_3 = $plot_1
      set copied = 1
    end
    if $point = 4
      set vout_4 = $vout_2
      set plot_4 = $plot_2
      set copied = 1
    end
  end
  if $copied = 1
    echo VOUT at VIN = $vin V and $load_ma mA is the point solved at the corner
  else

  * Solve the point from the netlist's own start
  * The reset drops the previous point's solution and alters, because an op
  * inherits the state of the one before; chained ops once failed their source
  * stepping that way. The reset also restores the default reltol of 1e-3, at
  * which Newton stopped 0.75 mV short at 50 uA in an ss_hot sample, so reltol
  * is set again after every reset. It is 1e-4 with vntol at 10 uV, because
  * Newton never met 1e-6 on some builds of the extracted regulator. A point
  * that stops short of the true one by more than 0.1 mV fails the kick below.
  reset
  option reltol=1e-4 vntol=1e-5
  alter VIN dc = $vin
  alter ILOAD dc = $load
  set vout_op = 0
  op
  let value = v(vout)
  set vout_op = $&value
  set op_plot = $curplot
  set vout_$point = $vout_op
  set plot_$point = $op_plot

  * Confirm the point with a load kick of 10% for 1 us
  * The transient starts from the op's solution, with no reset between them, so
  * that it does not solve the point a second time. VOUT must lie within 0.1 mV
  * of the op at its start and 58 us after the kick: a true point comes back to
  * within a microvolt, while a point that is no equilibrium, or an unstable
  * one, moves away. A kick that moves VOUT by less than 0.2 mV proves nothing
  * and fails the point. Near dropout (1.4 V, 10 mA, ss_cold) a true point took
  * more than 18 us to come back within 0.1 mV, so the window is 60 us, run at
  * the same 200 steps.
  if $vout_op > 0
    let kick = 0.1*$load
    set kick = $&kick
    alter @ikick[pwl] = [ 0 0 1u 0 1.1u $kick 2u $kick 2.1u 0 ]
    set reached_us = 0
    tran 0.3u 60u
    let out = v(vout)
    let last = length(out) - 1
    let reached = time[last]*1e6
    let reference = {$op_plot}.v(vout)
    let miss = max(abs(out[0] - reference), abs(out[last] - reference))*1e6
    let dip = (reference - vecmin(out))*1e6
    set reached_us = $&reached
    set miss_uv = $&miss
    set dip_uv = $&dip
    if $reached_us < 59.99
      echo The kick transient at VIN = $vin V and $load_ma mA stopped short of 60 us, so its operating point of $vout_op V is not confirmed
      set unconfirmed = 1
    else
      if $miss_uv > 100
        echo VOUT did not hold its operating point of $vout_op V at VIN = $vin V and $load_ma mA: it lay $miss_uv uV away after the load kick
        set unconfirmed = 1
      else
        if $dip_uv < 200
          echo The load kick moved VOUT by only $dip_uv uV at VIN = $vin V and $load_ma mA: too little to confirm the operating point
          set unconfirmed = 1
        else
          echo VOUT at VIN = $vin V and $load_ma mA is $vout_op V: the kick moved it $dip_uv uV and it came back within $miss_uv uV
        end
      end
    end
  else
    echo No operating point was found at VIN = $vin V and $load_ma mA
    set unconfirmed = 1
  end
  end
end

* Work out the figures from the confirmed points
if $unconfirmed > 0
  echo The dc bench prints no figure because an operating point could not be found or confirmed
else
  echo VOUT at the corner: $vout_1 V at 50 uA, $vout_2 V at 10 mA
  echo VOUT at 1.4 V: $vout_3 V at 50 uA and $vout_4 V at 10 mA
  echo VOUT at 1.8 V: $vout_5 V at 50 uA and $vout_6 V at 10 mA
  echo Every point came back within 0.1 mV of its operating point after the load kick
  let light = {$plot_1}.v(vout)
  let heavy = {$plot_2}.v(vout)
  let light_low = {$plot_3}.v(vout)
  let heavy_low = {$plot_4}.v(vout)
  let light_high = {$plot_5}.v(vout)
  let heavy_high = {$plot_6}.v(vout)
  let error_light = 100*abs(light/1.2 - 1)
  let error_heavy = 100*abs(heavy/1.2 - 1)
  let vout_error = max(error_light, error_heavy)
  let load_reg = (light - heavy)/9.95e-3*1e3
  let line_light = abs(light_high - light_low)/0.4*1e3
  let line_heavy = abs(heavy_high - heavy_low)/0.4*1e3
  let line_reg = max(line_light, line_heavy)
  echo vout_error_pct = $&vout_error
  echo load_reg_uv_ma = $&load_reg
  echo line_reg_mv_v = $&line_reg
end}

# iq: current from VIN and VREF less the load
dict set benches iq sns vout
dict set benches iq devices [concat $common {VIN vsource {{vdd}} {p vin m 0}} $load_sink]
dict set benches iq replicas {MRN1}
dict set benches iq control {set num_threads=1

* Measure the quiescent current at the load and the unit current in MRN1's replica
op
let iq = (-i(vin) - i(vref) - @iload[dc])*1e6
let iref = DRAIN(MRN1)*1e9
echo iq_ua = $&iq
echo iref_na = $&iref}

# dropout: VIN swept down into a resistor that draws iload at 1.2 V (120 ohm at 10 mA)
dict set benches dropout sns vout
dict set benches dropout devices [concat $common {
    VIN vsource {{vdd}} {p vin m 0}
    RLOAD res {{1.2/iload}} {p vout m 0}
    CL capa {{cload}} {p vout m 0}
}]
dict set benches dropout control {set num_threads=1

* Sweep VIN down from 1.8 V to 1.2 V, which reads any dropout above 12 mV
dc VIN 1.8 1.2 -0.01
let sweep_vin = v(vin)
let sweep_vout = v(vout)
let points = length(sweep_vin)
let target = 0.99*sweep_vout[0]
let found = 0
let i = 1
while i < points
  if found = 0
    if sweep_vout[i] < target
      let frac = (sweep_vout[i-1] - target)/(sweep_vout[i-1] - sweep_vout[i])
      let vin_drop = sweep_vin[i-1] + frac*(sweep_vin[i] - sweep_vin[i-1])
      let found = 1
    end
  end
  let i = i + 1
end
if found = 1
  let dropout = (vin_drop - target)*1e3
  let vout_top = sweep_vout[0]
  echo VOUT at 1.8 V is $&vout_top V, and it is 1% low at VIN = $&vin_drop V
  echo dropout_mv = $&dropout
else
  echo VOUT never fell 1% below its value at 1.8 V: no dropout can be read
end}

# loadstep: 50 uA to 10 mA and back with 200 ns edges
dict set benches loadstep sns vout
dict set benches loadstep devices [concat $common {
    VIN vsource {{vdd}} {p vin m 0}
    ILOAD isource {dc 50u pwl(0 50u 10u 50u 10.2u 10m 30u 10m 30.2u 50u)} {p vout m 0}
    CL capa {{cload}} {p vout m 0}
}]
dict set benches loadstep replicas {MBG M12 MCN M7 MPS}
dict set benches loadstep extra [ticks {10e-6 30e-6} 1e-9 800]
dict set benches loadstep control {set num_threads=1

* Step the load and keep the gate drivers' currents from their replicas, pMOS currents read positive
save v(vout) v(x1.vg) DRAIN(M7) DRAIN(MBG) DRAIN(M12)
save DRAIN(MCN) DRAIN(MPS)
tran 1n 50u 0 20n
let drive = DRAIN(MBG) + DRAIN(M12) + DRAIN(MCN) - DRAIN(M7) - DRAIN(MPS)
let branch = DRAIN(MCN)
meas tran branch_idle find branch at=9.9u
meas tran before find v(vout) at=9.9u
meas tran heavy find v(vout) at=29.9u
meas tran after find v(vout) at=49.9u
meas tran lowest min v(vout) from=10u to=30u
meas tran highest max v(vout) from=30u to=50u
meas tran down_peak max drive from=10u to=30u
meas tran up_peak min drive from=30u to=50u
let undershoot = (before - lowest)*1e3
let overshoot = (highest - after)*1e3
let pull_down = down_peak*1e6
let pull_up = -up_peak*1e6
let idle = branch_idle*1e6

* Time the last excursion beyond 1% after each edge
let out = v(vout)
let stamp = time
let points = length(stamp)
let rise_settle = 0
let fall_settle = 0
let i = 1
while i < points
  if stamp[i] > 10u
    if stamp[i] < 30u
      if abs(out[i] - heavy) > 0.012
        let rise_settle = stamp[i] - 10u
      end
    else
      if abs(out[i] - after) > 0.012
        let fall_settle = stamp[i] - 30u
      end
    end
  end
  let i = i + 1
end
let settle = max(rise_settle, fall_settle)*1e6
echo undershoot_mv = $&undershoot
echo overshoot_mv = $&overshoot
if fall_settle < 19.5u
  if rise_settle < 19.5u
    echo settle_us = $&settle
  else
    echo VOUT never settled within 1% at 10 mA
  end
else
  echo VOUT never settled within 1% after the load fell
end
echo gate_pull_down_ua = $&pull_down
echo gate_pull_up_ua = $&pull_up
echo branch_idle_ua = $&idle}

# linestep: VIN 1.4 V to 1.8 V and back with 1 us edges
dict set benches linestep sns vout
dict set benches linestep devices [concat $common {
    VIN vsource {pwl(0 1.4 10u 1.4 11u 1.8 30u 1.8 31u 1.4)} {p vin m 0}
} $load_sink]
dict set benches linestep control {set num_threads=1

* Step VIN and read the largest deviation
tran 2n 50u 0 20n
meas tran before find v(vout) at=9.9u
meas tran highest max v(vout) from=10u to=50u
meas tran lowest min v(vout) from=10u to=50u
let deviation = max(highest - before, before - lowest)*1e3
echo dv_mv = $&deviation}

# psr: AC on VIN
dict set benches psr sns vout
dict set benches psr devices [concat $common {VIN vsource {dc {vdd} ac 1} {p vin m 0}} $load_sink]
dict set benches psr control {set num_threads=1

* Sweep the supply ripple
ac dec 50 10 100meg
let ripple = db(v(vout))
meas ac psr_1k find ripple at=1k
meas ac psr_100k find ripple at=100k
echo psr_1k_db = $&psr_1k
echo psr_100k_db = $&psr_100k}

# startup: VIN ramped from 0 V in 10 us into a resistive load
dict set benches startup sns vout
dict set benches startup devices [concat $common {
    VIN vsource {pwl(0 0 10u {vdd})} {p vin m 0}
    RLOAD res {{rload}} {p vout m 0}
    CL capa {{cload}} {p vout m 0}
}]
dict set benches startup control {set num_threads=1

* Ramp VIN and time the settling within 1%
tran 5n 150u 0 50n
meas tran final find v(vout) at=149u
meas tran peak max v(vout) from=0 to=150u
let out = v(vout)
let stamp = time
let points = length(stamp)
let settle = 0
let i = 0
while i < points
  if abs(out[i] - final) > 0.01*final
    let settle = stamp[i]
  end
  let i = i + 1
end
let settle_us = settle*1e6
if settle < 140u
  echo VOUT settles to $&final V
  echo settle_us = $&settle_us
  echo peak_v = $&peak
else
  echo VOUT never settled within 1% before the end of the run
end}

# Parameters of each bench, with their defaults
dict set benches loop params {iload=50u cload=10p}
dict set benches dc params {iload=50u cload=10p}
dict set benches iq params {iload=50u cload=10p}
dict set benches dropout params {iload=10m cload=10p}
dict set benches loadstep params {cload=10p}
dict set benches linestep params {iload=50u cload=10p}
dict set benches psr params {iload=50u cload=10p}
dict set benches startup params {rload=120 cload=10p}

# Pin offsets of the symbols
set pins {
    devices/vsource.sym {p {0 -30} m {0 30}}
    devices/isource.sym {p {0 -30} m {0 30}}
    devices/capa.sym {p {0 -30} m {0 30}}
    devices/res.sym {p {0 -30} m {0 30}}
    devices/bsource.sym {p {0 -30} m {0 30}}
    sky130_fd_pr/nfet_01v8.sym {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    sky130_fd_pr/pfet_01v8.sym {D {20 30} G {-20 0} S {20 -30} B {20 0}}
}

# Wire one pin of a symbol at x y out to a net label
proc stub {counter x y offset net} {
    upvar $counter label
    lassign $offset dx dy
    set x0 [expr {$x + $dx}]
    set y0 [expr {$y + $dy}]
    if {abs($dy) == 30} {
        set x1 $x0
        set y1 [expr {$y0 + ($dy < 0 ? -20 : 20)}]
        set rotation [expr {$dy < 0 ? 1 : 3}]
    } else {
        set x1 [expr {$x0 + ($dx < 0 ? -20 : 20)}]
        set y1 $y0
        set rotation [expr {$dx < 0 ? 0 : 2}]
    }
    incr label
    return [list "N $x0 $y0 $x1 $y1 {lab=$net}" \
        "C {devices/lab_pin.sym} $x1 $y1 $rotation 0 {name=l$label sig_type=std_logic lab=$net}"]
}

# Read the device lines of the ldo subcircuit: name to {nets model parameters}
proc read_netlist {path} {
    if {![file readable $path]} {
        error "$path not found: run make build/ldo/ldo.spice"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # join continuation lines inside the subcircuit
    set lines {}
    set state outside
    foreach line [split $text \n] {
        if {$state eq "outside"} {
            if {[regexp -nocase {^\.subckt\s+ldo\s+(.*)$} $line -> ports]} {
                if {[string toupper [regexp -all -inline {\S+} $ports]] ne {VIN VOUT SNS VREF GND}} {
                    error "$path: the ldo subcircuit has the ports '$ports', not VIN VOUT SNS VREF GND"
                }
                set state inside
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set state closed
            break
        }
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    if {$state ne "closed"} {
        error "$path holds no complete ldo subcircuit"
    }

    # split each subcircuit call into nets, model and parameters
    set devices [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]]} continue
        set name [string toupper [lindex $fields 0]]
        set words {}
        set parameters [dict create]
        foreach field [lrange $fields 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $field -> key value]} {
                dict set parameters $key $value
            } elseif {[dict size $parameters] > 0} {
                error "$path: the line of $name has '$field' among its parameters"
            } else {
                lappend words $field
            }
        }
        if {[llength $words] < 2} {
            error "$path: the line of $name names no nets and model"
        }
        dict set devices $name [list [lrange $words 0 end-1] [lindex $words end] $parameters]
    }
    return $devices
}

# Gather a device's replica: ldo.sch's symbol and properties, and the nets of its netlist line
#
# W, L, nf and the multiplier are held against the netlist line, so that a
# netlist older than ldo.sch stops the writer instead of wiring a resized
# device to the nets of the old one.
proc replica {name} {
    if {![dict exists $::instances $name]} {
        error "$::schematic has no instance $name to copy"
    }
    set symbol [dict get $::instances $name symbol]
    set properties [dict remove [dict get $::instances $name properties] name]
    if {![string match sky130_fd_pr/?fet_01v8.sym $symbol]} {
        error "$::schematic: $name is a $symbol, for which no replica is drawn"
    }
    foreach key {model spiceprefix W L nf mult} {
        if {![dict exists $properties $key]} {
            error "$::schematic: $name has no property $key"
        }
    }
    if {[dict get $properties spiceprefix] ne "X"} {
        error "$::schematic: $name is not called as a subcircuit of the kit"
    }
    set key X[string toupper $name]
    if {![dict exists $::devices $key]} {
        error "$::netlist has no device $key: run make build/ldo/ldo.spice"
    }
    lassign [dict get $::devices $key] nets model parameters
    if {[llength $nets] != 4} {
        error "$::netlist: the line of $key names the nets '$nets', not drain, gate, source and body"
    }
    if {$model ne "sky130_fd_pr__[dict get $properties model]"} {
        error "$::netlist: $key is a $model, but $::schematic draws a [dict get $properties model]: run make build/ldo/ldo.spice"
    }
    foreach {property parameter} {W W L L nf nf mult m} {
        set drawn [dict get $properties $property]
        set listed [expr {[dict exists $parameters $parameter] ? [dict get $parameters $parameter] : "nothing"}]
        if {![string is double -strict $listed] || ![string is double -strict $drawn] || $listed != $drawn} {
            error "$::netlist gives $key $parameter=$listed, but $::schematic gives $name $property=$drawn: run make build/ldo/ldo.spice"
        }
    }
    return [dict create symbol $symbol properties $properties nets $nets \
        probe "@m.x[string tolower $name]_replica.m$model\[id\]"]
}

# Write one bench
#
# The skeleton carries placeholder values, and xschem itself then sets the
# sources' values, the replicas' properties and the code block, so that its
# own quoting holds the braces and quotes of the SPICE text.
#
# A probed device is copied into the bench as NAME_REPLICA, because the
# extracted regulator renames and splits its devices and keeps only its net
# names. Each replica terminal sits on a behavioural source that copies the
# real device's net (V = v(x1.vg)), so the replica draws nothing from the
# regulator. A VCVS symbol is not used, because xschem rejects x1.vg as an
# undriven net. The replica's own @m drain current is read, since a 0 V source
# in series would add its charging currents (1.2 uA at the load edges at tt).
# A net missing from the extracted netlist leaves the node in v() floating, so
# ngspice stops on a singular matrix.
proc write_bench {name bench path} {
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {Generated by blocks/ldo/xschem/tb_draw.tcl (make benches) from ldo.sch. Do not edit.} -400 -460 0 0 0.4 0.4 {}"
    set label 0
    set values [dict create]
    set ports [dict create VIN vin VOUT vout SNS [dict get $bench sns] VREF vref GND 0]

    # the regulator
    lappend lines "C {ldo.sym} 0 0 0 0 {name=x1}"
    foreach {pin x y dx dy} {VIN 0 -80 0 -1 VOUT 100 0 1 0 SNS -100 20 -1 0 VREF -100 -20 -1 0 GND 0 80 0 1} {
        set net [dict get $ports $pin]
        set x1 [expr {$x + 20 * $dx}]
        set y1 [expr {$y + 20 * $dy}]
        incr label
        lappend lines "N $x $y $x1 $y1 {lab=$net}"
        lappend lines "C {devices/lab_pin.sym} $x1 $y1 [expr {$dx < 0 ? 0 : 2}] 0 {name=l$label sig_type=std_logic lab=$net}"
    }

    # sources and loads in a row below
    set x -400
    foreach {device symbol value connections} [dict get $bench devices] {
        set properties [expr {$symbol in {capa res} ? "name=$device m=1 value=0" : "name=$device value=0"}]
        lappend lines "C {devices/$symbol.sym} $x 300 0 0 {$properties}"
        dict set values $device [dict create value $value]
        dict for {pin net} $connections {
            lappend lines {*}[stub label $x 300 [dict get $::pins devices/$symbol.sym $pin] $net]
        }
        incr x 160
    }

    # replicas of the probed devices, each terminal on a copy of its net
    set x -400
    set copies {}
    set probes {}
    dict for {device replica} [dict get $bench replicas] {
        set symbol [dict get $replica symbol]
        lappend lines "C {$symbol} $x 500 0 0 {name=${device}_REPLICA}"
        dict set values ${device}_REPLICA [dict get $replica properties]
        foreach pin {D G S B} net [dict get $replica nets] {
            set net [string toupper $net]
            if {$net eq "GND"} {
                set node 0
            } else {
                set node [string tolower $net]_copy
                if {$net ni $copies} {lappend copies $net}
            }
            lappend lines {*}[stub label $x 500 [dict get $::pins $symbol $pin] $node]
        }
        lappend probes DRAIN($device) [dict get $replica probe]
        incr x 160
    }
    set x -400
    foreach net $copies {
        set control [expr {[dict exists $ports $net] ? [dict get $ports $net] : "x1.[string tolower $net]"}]
        lappend lines "C {devices/bsource.sym} $x 700 0 0 {name=B${net}_COPY VAR=V FUNC=v($control) m=1}"
        foreach {pin node} [list p [string tolower $net]_copy m 0] {
            lappend lines {*}[stub label $x 700 [dict get $::pins devices/bsource.sym $pin] $node]
        }
        incr x 160
    }

    # parameters and measurements
    lappend lines "C {devices/code_shown.sym} 300 -300 0 0 {name=MEASURE only_toplevel=false value=0}"
    # start the operating point near regulation, with ngspice's own dynamic
    # gmin stepping where Newton fails. Without gmin stepping, source stepping
    # failed on the extracted regulator at fs_cold (iq) and with the resistor
    # coefficients at ss_cold and 10 mA (psr), and the transient fallback
    # handed back false states (-28.9 uA of IQ, +11.8 dB of PSR); ten steps of
    # spice3 gmin stepping failed at fs_cold too, where the dynamic stepping
    # found the point that Newton finds from closer hints. The dc bench needs
    # gmin stepping too: without it mismatch samples of the extracted
    # regulator found no operating point.
    #
    # Newton found no operating point of the extracted regulator from VOUT's
    # hint alone at some corners, and the transient fallback then handed back
    # a false state (51 uA of IQ at fs_cold), so every single-point bench also
    # starts the inner nets near the schematic's operating point at tt, 50 uA
    # and VIN = 1.6 V, those under VIN counted from the corner's VIN. VGH and
    # VGL start at 0.36 V, between their 0.43 V at tt and 0.29 V at ff_cold,
    # because Newton found no point at ff_cold from 0.43 V.
    set hints ".nodeset v(vout)=1.2 v(x1.vg)={vdd-0.61} v(x1.vbp)={vdd-0.98} v(x1.n6)={vdd-0.80} v(x1.n03)={vdd-0.58} v(x1.vrg)={vdd-0.58} v(x1.stm)={vdd-0.05} v(x1.nd)={vdd}\n+ v(x1.vbn)=0.54 v(x1.vo1)=0.6 v(x1.vr)=1.2 v(x1.n3)=0.53 v(x1.nt)=0.45 v(x1.vgh)=0.36 v(x1.vgl)=0.36 v(x1.sn)=0.1 v(x1.vbc)=0.64 v(x1.st)=0 v(x1.nr)=0.07\n"
    set start [expr {$name in {startup dropout} ? "" : $hints}]
    if {[dict exists $bench extra]} {append start [dict get $bench extra]}
    set control [string map $probes [dict get $bench control]]
    if {[regexp {DRAIN\(\w*\)} $control token]} {
        error "bench $name reads $token, but has no replica of that device"
    }
    # KLU factors the extracted regulator's matrix about four times faster than
    # Sparse. Its default pivoting lost the operating point of one mismatch
    # sample at ss_cold (sample 12), which the stricter pivot thresholds find.
    dict set values MEASURE [dict create value ".param [dict get $bench params]\n.option klu pivtol=1e-10 pivrel=1e-2\n$start.control\n$control\nquit\n.endc"]

    set skeleton $path.skeleton
    set channel [open $skeleton w]
    puts $channel [join $lines \n]
    close $channel
    ::cumsize::xschem::set_properties $skeleton $path $values
    file delete $skeleton
    puts "tb_draw: wrote $path"
}

# Copy the probed devices from the sized schematic, then write every bench
if {[catch {
    set instances [::cumsize::schematic::instances $schematic]
    set devices [read_netlist $netlist]
    dict for {name bench} $benches {
        set replicas [dict create]
        if {[dict exists $bench replicas]} {
            foreach device [dict get $bench replicas] {
                dict set replicas $device [replica $device]
            }
        }
        dict set benches $name replicas $replicas
    }
    file mkdir $output
    dict for {name bench} $benches {
        write_bench $name $bench [file join $output tb_$name.sch]
    }
} message]} {
    puts stderr "tb_draw: $message"
    exit 1
}
