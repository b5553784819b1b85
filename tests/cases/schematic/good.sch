v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=2
L=0.5
nf=2
bad=abc
zero=0
negative=-1
half=2.5
note="two words"
model=pfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 20 -60 3 0 {name=p1 lab=S}
