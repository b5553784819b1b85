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
C {devices/isource.sym} -80 300 0 0 {name=ILOAD value="dc 50u pwl(0 50u 10u 50u 10.2u 10m 30u 10m 30.2u 50u)"}
C {devices/lab_pin.sym} -80 250 1 0 {name=l10 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -80 350 3 0 {name=l11 sig_type=std_logic lab=0}
C {devices/capa.sym} 80 300 0 0 {name=CL m=1 value=\{cload\}}
C {devices/lab_pin.sym} 80 250 1 0 {name=l12 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 80 350 3 0 {name=l13 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 300 -300 0 0 {name=MEASURE only_toplevel=false value=".param cload=10p
.nodeset v(vout)=1.2
.option gminsteps=0
.control
set num_threads=1

* Step the load and keep the currents of the gate drivers, pMOS currents read positive
save v(vout) v(x1.vg) @m.x1.xm7.msky130_fd_pr__pfet_01v8[id] @m.x1.xmbg.msky130_fd_pr__nfet_01v8[id] @m.x1.xm12.msky130_fd_pr__nfet_01v8[id]
save @m.x1.xmcn.msky130_fd_pr__nfet_01v8[id] @m.x1.xmps.msky130_fd_pr__pfet_01v8[id]
tran 1n 50u
let drive = @m.x1.xmbg.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm12.msky130_fd_pr__nfet_01v8[id] + @m.x1.xmcn.msky130_fd_pr__nfet_01v8[id] - @m.x1.xm7.msky130_fd_pr__pfet_01v8[id] - @m.x1.xmps.msky130_fd_pr__pfet_01v8[id]
let branch = @m.x1.xmcn.msky130_fd_pr__nfet_01v8[id]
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
echo branch_idle_ua = $&idle
quit
.endc"}
