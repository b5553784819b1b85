v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -30 -20 -60 {lab=S1}
N -20 30 -20 60 {lab=D1}
N -20 0 -100 0 {lab=NW}
N 20 0 100 0 {lab=G}
N 140 -30 140 -60 {lab=S2}
N 140 30 140 60 {lab=D2}
N 140 0 220 0 {lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 1 {name=MA
W=16
L=0.5
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=MB
W=16
L=0.5
nf=4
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
C {devices/iopin.sym} -20 -60 3 0 {name=p1 lab=S1}
C {devices/iopin.sym} 140 -60 3 0 {name=p2 lab=S2}
C {devices/iopin.sym} -20 60 1 0 {name=p3 lab=D1}
C {devices/iopin.sym} 140 60 1 0 {name=p4 lab=D2}
C {devices/iopin.sym} 60 100 1 0 {name=p5 lab=G}
C {devices/iopin.sym} -100 100 2 0 {name=p6 lab=NW}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 220 0 2 0 {name=l2 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 60 0 3 0 {name=l3 sig_type=std_logic lab=G}
