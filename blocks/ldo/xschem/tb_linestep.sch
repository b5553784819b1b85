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
C {devices/vsource.sym} -240 300 0 0 {name=VIN value="pwl(0 1.4 10u 1.4 11u 1.8 30u 1.8 31u 1.4)"}
C {devices/lab_pin.sym} -240 250 1 0 {name=l8 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -240 350 3 0 {name=l9 sig_type=std_logic lab=0}
C {devices/isource.sym} -80 300 0 0 {name=ILOAD value="dc \{iload\}"}
C {devices/lab_pin.sym} -80 250 1 0 {name=l10 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -80 350 3 0 {name=l11 sig_type=std_logic lab=0}
C {devices/capa.sym} 80 300 0 0 {name=CL m=1 value=\{cload\}}
C {devices/lab_pin.sym} 80 250 1 0 {name=l12 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 80 350 3 0 {name=l13 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 300 -300 0 0 {name=MEASURE only_toplevel=false value=".param iload=50u cload=10p
.nodeset v(vout)=1.2
.option gminsteps=0
.control
set num_threads=1

* Step VIN and read the largest deviation
tran 2n 50u
meas tran before find v(vout) at=9.9u
meas tran highest max v(vout) from=10u to=50u
meas tran lowest min v(vout) from=10u to=50u
let deviation = max(highest - before, before - lowest)*1e3
echo dv_mv = $&deviation
quit
.endc"}
