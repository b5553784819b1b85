v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -80 {lab=vin}
N 100 0 120 0 {lab=vout}
N -120 20 -100 20 {lab=vout}
N -120 -20 -100 -20 {lab=vref}
N 0 80 0 100 {lab=0}
N -400 250 -400 270 {lab=vref}
N -400 330 -400 350 {lab=0}
N -240 250 -240 270 {lab=vin}
N -240 330 -240 350 {lab=0}
N -80 250 -80 270 {lab=vout}
N -80 330 -80 350 {lab=0}
N 80 250 80 270 {lab=vout}
N 80 330 80 350 {lab=0}
N 240 250 240 270 {lab=vout}
N 240 330 240 350 {lab=0}
C {ldo.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -100 2 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 120 0 2 0 {name=l2 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -120 20 0 0 {name=l3 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l4 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 100 2 0 {name=l5 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 300 0 0 {name=VREF value=1.2}
C {devices/lab_pin.sym} -400 250 1 0 {name=l6 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -400 350 3 0 {name=l7 sig_type=std_logic lab=0}
C {devices/vsource.sym} -240 300 0 0 {name=VIN value=\{vdd\}}
C {devices/lab_pin.sym} -240 250 1 0 {name=l8 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -240 350 3 0 {name=l9 sig_type=std_logic lab=0}
C {devices/isource.sym} -80 300 0 0 {name=ILOAD value="dc \{iload\}"}
C {devices/lab_pin.sym} -80 250 1 0 {name=l10 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -80 350 3 0 {name=l11 sig_type=std_logic lab=0}
C {devices/capa.sym} 80 300 0 0 {name=CL m=1 value=\{cload\}}
C {devices/lab_pin.sym} 80 250 1 0 {name=l12 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 80 350 3 0 {name=l13 sig_type=std_logic lab=0}
C {devices/isource.sym} 240 300 0 0 {name=IKICK value="dc 0 pwl(0 0 1u 0 1.1u 0 2u 0 2.1u 0)"}
C {devices/lab_pin.sym} 240 250 1 0 {name=l14 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 240 350 3 0 {name=l15 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 300 -300 0 0 {name=MEASURE only_toplevel=false value=".param iload=50u cload=10p
.nodeset v(vout)=1.2
.option gminsteps=0
.control
set num_threads=1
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

foreach point 1 2 3 4 5 6
  set vin = $vin_list[$point]
  set load_ma = $load_list[$point]
  let load = $load_ma*1e-3
  set load = $&load

  * Solve the point from the netlist's own start
  * The reset drops the previous point's solution and alters, because an op
  * inherits the state of the one before; chained ops once failed their source
  * stepping that way. The reset also restores the default reltol of 1e-3, at
  * which Newton stopped 0.75 mV short at 50 uA in an ss_hot sample, so reltol
  * is set again after every reset.
  reset
  option reltol=1e-6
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
  * The transient starts from the same reset state, so its first point repeats
  * the op. VOUT must lie within 0.1 mV of the op there and 18 us after the kick:
  * a true point comes back to within a microvolt, while a point that is no
  * equilibrium, or an unstable one, moves away. A kick that moves VOUT by less
  * than 0.2 mV proves nothing and fails the point.
  if $vout_op > 0
    reset
    option reltol=1e-6
    alter VIN dc = $vin
    alter ILOAD dc = $load
    let kick = 0.1*$load
    set kick = $&kick
    alter @ikick[pwl] = [ 0 0 1u 0 1.1u $kick 2u $kick 2.1u 0 ]
    set reached_us = 0
    tran 0.1u 20u
    let out = v(vout)
    let last = length(out) - 1
    let reached = time[last]*1e6
    let reference = \{$op_plot\}.v(vout)
    let miss = max(abs(out[0] - reference), abs(out[last] - reference))*1e6
    let dip = (reference - vecmin(out))*1e6
    set reached_us = $&reached
    set miss_uv = $&miss
    set dip_uv = $&dip
    if $reached_us < 19.99
      echo The kick transient at VIN = $vin V and $load_ma mA stopped short of 20 us, so its operating point of $vout_op V is not confirmed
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

* Work out the figures from the confirmed points
if $unconfirmed > 0
  echo The dc bench prints no figure because an operating point could not be found or confirmed
else
  echo VOUT at the corner: $vout_1 V at 50 uA, $vout_2 V at 10 mA
  echo VOUT at 1.4 V: $vout_3 V at 50 uA and $vout_4 V at 10 mA
  echo VOUT at 1.8 V: $vout_5 V at 50 uA and $vout_6 V at 10 mA
  echo Every point came back within 0.1 mV of its operating point after the load kick
  let light = \{$plot_1\}.v(vout)
  let heavy = \{$plot_2\}.v(vout)
  let light_low = \{$plot_3\}.v(vout)
  let heavy_low = \{$plot_4\}.v(vout)
  let light_high = \{$plot_5\}.v(vout)
  let heavy_high = \{$plot_6\}.v(vout)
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
end
quit
.endc"}
