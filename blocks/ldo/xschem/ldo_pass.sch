v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -60 {lab=VIN}
N 20 30 20 60 {lab=VOUT}
N -20 0 -60 0 {lab=VG}
N 20 0 60 0 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP
W=1000
L=0.15
nf=200
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 20 -60 3 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 20 60 1 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -60 0 2 0 {name=p3 lab=VG}
C {devices/lab_pin.sym} 60 0 2 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/iopin.sym} -60 100 2 0 {name=p4 lab=GND}
