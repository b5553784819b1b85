v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -50 20 -30 {lab=VBN}
N -40 0 -20 0 {lab=VBN}
N 20 30 20 50 {lab=GND}
N 20 0 40 0 {lab=GND}
N 20 110 20 130 {lab=VBP}
N -40 160 -20 160 {lab=VBN}
N 20 190 20 210 {lab=NR}
N 20 160 40 160 {lab=GND}
N 0 270 0 290 {lab=NR}
N 0 350 0 370 {lab=GND}
N -40 320 -20 320 {lab=GND}
N 20 510 20 530 {lab=VBN}
N -40 480 -20 480 {lab=VBP}
N 20 430 20 450 {lab=VIN}
N 20 480 40 480 {lab=VIN}
N 20 670 20 690 {lab=VBP}
N -40 640 -20 640 {lab=VBP}
N 20 590 20 610 {lab=VIN}
N 20 640 40 640 {lab=VIN}
N 20 750 20 770 {lab=VBP}
N -40 800 -20 800 {lab=ST}
N 20 830 20 850 {lab=GND}
N 20 800 40 800 {lab=GND}
N 20 990 20 1010 {lab=STM}
N -40 960 -20 960 {lab=VBN}
N 20 910 20 930 {lab=VIN}
N 20 960 40 960 {lab=VIN}
N 20 1150 20 1170 {lab=ST}
N -40 1120 -20 1120 {lab=VBN}
N 20 1070 20 1090 {lab=STM}
N 20 1120 40 1120 {lab=VIN}
N 20 1230 20 1250 {lab=ST}
N -40 1280 -20 1280 {lab=VBN}
N 20 1310 20 1330 {lab=GND}
N 20 1280 40 1280 {lab=GND}
N 300 -50 300 -30 {lab=NT}
N 240 0 260 0 {lab=VBN}
N 300 30 300 50 {lab=GND}
N 300 0 320 0 {lab=GND}
N 300 110 300 130 {lab=VRG}
N 240 160 260 160 {lab=VREF}
N 300 190 300 210 {lab=NT}
N 300 160 320 160 {lab=GND}
N 300 270 300 290 {lab=N03}
N 240 320 260 320 {lab=VR}
N 300 350 300 370 {lab=NT}
N 300 320 320 320 {lab=GND}
N 300 510 300 530 {lab=N03}
N 240 480 260 480 {lab=N03}
N 300 430 300 450 {lab=VIN}
N 300 480 320 480 {lab=VIN}
N 300 670 300 690 {lab=VRG}
N 240 640 260 640 {lab=N03}
N 300 590 300 610 {lab=VIN}
N 300 640 320 640 {lab=VIN}
N 300 830 300 850 {lab=VR}
N 240 800 260 800 {lab=VRG}
N 300 750 300 770 {lab=VIN}
N 300 800 320 800 {lab=VIN}
N 280 910 280 930 {lab=VRG}
N 280 990 280 1010 {lab=VR}
N 280 1070 280 1090 {lab=VR}
N 280 1150 280 1170 {lab=GND}
N 580 -50 580 -30 {lab=VGH}
N 520 0 540 0 {lab=VBN}
N 580 30 580 50 {lab=GND}
N 580 0 600 0 {lab=GND}
N 580 190 580 210 {lab=VGH}
N 520 160 540 160 {lab=VGH}
N 580 110 580 130 {lab=VR}
N 580 160 600 160 {lab=VR}
N 580 350 580 370 {lab=VO1}
N 520 320 540 320 {lab=VGH}
N 580 270 580 290 {lab=SNS}
N 580 320 600 320 {lab=SNS}
N 860 -50 860 -30 {lab=VGL}
N 800 0 820 0 {lab=VBN}
N 860 30 860 50 {lab=GND}
N 860 0 880 0 {lab=GND}
N 860 190 860 210 {lab=VGL}
N 800 160 820 160 {lab=VGL}
N 860 110 860 130 {lab=SNS}
N 860 160 880 160 {lab=SNS}
N 860 350 860 370 {lab=N3}
N 800 320 820 320 {lab=VGL}
N 860 270 860 290 {lab=VR}
N 860 320 880 320 {lab=VR}
N 840 430 840 450 {lab=VGL}
N 840 510 840 530 {lab=SNS}
N 1140 -50 1140 -30 {lab=N3}
N 1080 0 1100 0 {lab=N3}
N 1140 30 1140 50 {lab=GND}
N 1140 0 1160 0 {lab=GND}
N 1140 110 1140 130 {lab=VO1}
N 1080 160 1100 160 {lab=N3}
N 1140 190 1140 210 {lab=GND}
N 1140 160 1160 160 {lab=GND}
N 1120 270 1120 290 {lab=VO1}
N 1120 350 1120 370 {lab=VOUT}
N 1420 -50 1420 -30 {lab=N6}
N 1360 0 1380 0 {lab=VO1}
N 1420 30 1420 50 {lab=GND}
N 1420 0 1440 0 {lab=GND}
N 1420 190 1420 210 {lab=N6}
N 1360 160 1380 160 {lab=N6}
N 1420 110 1420 130 {lab=VIN}
N 1420 160 1440 160 {lab=VIN}
N 1420 350 1420 370 {lab=VG}
N 1360 320 1380 320 {lab=N6}
N 1420 270 1420 290 {lab=VIN}
N 1420 320 1440 320 {lab=VIN}
N 1700 -50 1700 -30 {lab=VG}
N 1640 0 1660 0 {lab=VBN}
N 1700 30 1700 50 {lab=GND}
N 1700 0 1720 0 {lab=GND}
N 1700 110 1700 130 {lab=VG}
N 1640 160 1660 160 {lab=N3}
N 1700 190 1700 210 {lab=GND}
N 1700 160 1720 160 {lab=GND}
N 1680 270 1680 290 {lab=VG}
N 1680 350 1680 370 {lab=ND}
N 1680 430 1680 450 {lab=ND}
N 1680 510 1680 530 {lab=VIN}
N 1640 480 1660 480 {lab=GND}
N 1980 30 1980 50 {lab=VBC}
N 1920 0 1940 0 {lab=VBP}
N 1980 -50 1980 -30 {lab=VIN}
N 1980 0 2000 0 {lab=VIN}
N 1980 110 1980 130 {lab=VBC}
N 1920 160 1940 160 {lab=VBC}
N 1980 190 1980 210 {lab=GND}
N 1980 160 2000 160 {lab=GND}
N 1960 270 1960 290 {lab=VBC}
N 1960 350 1960 370 {lab=GND}
N 1980 430 1980 450 {lab=VG}
N 1920 480 1940 480 {lab=VBC}
N 1980 510 1980 530 {lab=SN}
N 1980 480 2000 480 {lab=GND}
N 1980 590 1980 610 {lab=SN}
N 1920 640 1940 640 {lab=VBN}
N 1980 670 1980 690 {lab=GND}
N 1980 640 2000 640 {lab=GND}
N 1980 830 1980 850 {lab=VG}
N 1920 800 1940 800 {lab=VBP}
N 1980 750 1980 770 {lab=VIN}
N 1980 800 2000 800 {lab=VIN}
N 1960 910 1960 930 {lab=SN}
N 1960 990 1960 1010 {lab=SNS}
N 1960 1070 1960 1090 {lab=VG}
N 1960 1150 1960 1170 {lab=SNS}
N 2260 30 2260 50 {lab=VOUT}
N 2200 0 2220 0 {lab=VG}
N 2260 -50 2260 -30 {lab=VIN}
N 2260 0 2280 0 {lab=VIN}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=SNS}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MRN1
W=2.06
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 1 0 {name=l6 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 50 3 0 {name=l8 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 40 0 2 0 {name=l9 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MRN2
W=16.48
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 110 1 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -40 160 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 210 3 0 {name=l12 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 40 160 2 0 {name=l13 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 320 0 0 {name=RREF
L=73.44
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 1 0 {name=l14 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 0 370 3 0 {name=l15 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} -40 320 0 0 {name=l16 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MRP1
W=4.28
L=2
nf=1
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
C {devices/lab_pin.sym} 20 530 3 0 {name=l17 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -40 480 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 430 1 0 {name=l19 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 40 480 2 0 {name=l20 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MRP2
W=4.28
L=2
nf=1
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
C {devices/lab_pin.sym} 20 690 3 0 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -40 640 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 590 1 0 {name=l23 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 40 640 2 0 {name=l24 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MS1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 1 0 {name=l25 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -40 800 0 0 {name=l26 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 20 850 3 0 {name=l27 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 40 800 2 0 {name=l28 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MS2
W=0.42
L=20
nf=1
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
C {devices/lab_pin.sym} 20 1010 3 0 {name=l29 sig_type=std_logic lab=STM}
C {devices/lab_pin.sym} -40 960 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 910 1 0 {name=l31 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 40 960 2 0 {name=l32 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MS4
W=0.42
L=20
nf=1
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
C {devices/lab_pin.sym} 20 1170 3 0 {name=l33 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} -40 1120 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1070 1 0 {name=l35 sig_type=std_logic lab=STM}
C {devices/lab_pin.sym} 40 1120 2 0 {name=l36 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MS3
W=2.06
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1230 1 0 {name=l37 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} -40 1280 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1330 3 0 {name=l39 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 40 1280 2 0 {name=l40 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MBR
W=2.06
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -50 1 0 {name=l41 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 240 0 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 300 50 3 0 {name=l43 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 320 0 2 0 {name=l44 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 280 160 0 0 {name=M01
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 110 1 0 {name=l45 sig_type=std_logic lab=VRG}
C {devices/lab_pin.sym} 240 160 0 0 {name=l46 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 300 210 3 0 {name=l47 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 320 160 2 0 {name=l48 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 280 320 0 0 {name=M02
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 270 1 0 {name=l49 sig_type=std_logic lab=N03}
C {devices/lab_pin.sym} 240 320 0 0 {name=l50 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 300 370 3 0 {name=l51 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 320 320 2 0 {name=l52 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 280 480 0 0 {name=M03
W=23.64
L=0.25
nf=6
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
C {devices/lab_pin.sym} 300 530 3 0 {name=l53 sig_type=std_logic lab=N03}
C {devices/lab_pin.sym} 240 480 0 0 {name=l54 sig_type=std_logic lab=N03}
C {devices/lab_pin.sym} 300 430 1 0 {name=l55 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 320 480 2 0 {name=l56 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 280 640 0 0 {name=M04
W=23.64
L=0.25
nf=6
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
C {devices/lab_pin.sym} 300 690 3 0 {name=l57 sig_type=std_logic lab=VRG}
C {devices/lab_pin.sym} 240 640 0 0 {name=l58 sig_type=std_logic lab=N03}
C {devices/lab_pin.sym} 300 590 1 0 {name=l59 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 320 640 2 0 {name=l60 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 280 800 0 0 {name=MR
W=94.56
L=0.25
nf=24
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
C {devices/lab_pin.sym} 300 850 3 0 {name=l61 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 240 800 0 0 {name=l62 sig_type=std_logic lab=VRG}
C {devices/lab_pin.sym} 300 750 1 0 {name=l63 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 320 800 2 0 {name=l64 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 960 0 0 {name=CB model=cap_mim_m3_1 W=22.56 L=22.56 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 280 910 1 0 {name=l65 sig_type=std_logic lab=VRG}
C {devices/lab_pin.sym} 280 1010 3 0 {name=l66 sig_type=std_logic lab=VR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 1120 0 0 {name=CR model=cap_mim_m3_1 W=27.40 L=27.40 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 280 1070 1 0 {name=l67 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 280 1170 3 0 {name=l68 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MBH
W=2.06
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -50 1 0 {name=l69 sig_type=std_logic lab=VGH}
C {devices/lab_pin.sym} 520 0 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 580 50 3 0 {name=l71 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 600 0 2 0 {name=l72 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 560 160 0 0 {name=MHa
W=16.32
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
C {devices/lab_pin.sym} 580 210 3 0 {name=l73 sig_type=std_logic lab=VGH}
C {devices/lab_pin.sym} 520 160 0 0 {name=l74 sig_type=std_logic lab=VGH}
C {devices/lab_pin.sym} 580 110 1 0 {name=l75 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 600 160 2 0 {name=l76 sig_type=std_logic lab=VR}
C {sky130_fd_pr/pfet_01v8.sym} 560 320 0 0 {name=MHb
W=16.32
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
C {devices/lab_pin.sym} 580 370 3 0 {name=l77 sig_type=std_logic lab=VO1}
C {devices/lab_pin.sym} 520 320 0 0 {name=l78 sig_type=std_logic lab=VGH}
C {devices/lab_pin.sym} 580 270 1 0 {name=l79 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 600 320 2 0 {name=l80 sig_type=std_logic lab=SNS}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MBL
W=2.06
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -50 1 0 {name=l81 sig_type=std_logic lab=VGL}
C {devices/lab_pin.sym} 800 0 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 50 3 0 {name=l83 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 880 0 2 0 {name=l84 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 840 160 0 0 {name=MLa
W=16.32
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
C {devices/lab_pin.sym} 860 210 3 0 {name=l85 sig_type=std_logic lab=VGL}
C {devices/lab_pin.sym} 800 160 0 0 {name=l86 sig_type=std_logic lab=VGL}
C {devices/lab_pin.sym} 860 110 1 0 {name=l87 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 880 160 2 0 {name=l88 sig_type=std_logic lab=SNS}
C {sky130_fd_pr/pfet_01v8.sym} 840 320 0 0 {name=MLb
W=16.32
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
C {devices/lab_pin.sym} 860 370 3 0 {name=l89 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 800 320 0 0 {name=l90 sig_type=std_logic lab=VGL}
C {devices/lab_pin.sym} 860 270 1 0 {name=l91 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 880 320 2 0 {name=l92 sig_type=std_logic lab=VR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 480 0 0 {name=CF model=cap_mim_m3_1 W=16.00 L=16.00 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 430 1 0 {name=l93 sig_type=std_logic lab=VGL}
C {devices/lab_pin.sym} 840 530 3 0 {name=l94 sig_type=std_logic lab=SNS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M3
W=1.94
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -50 1 0 {name=l95 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l96 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1140 50 3 0 {name=l97 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1160 0 2 0 {name=l98 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1120 160 0 0 {name=M4
W=1.94
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 110 1 0 {name=l99 sig_type=std_logic lab=VO1}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l100 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1140 210 3 0 {name=l101 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1160 160 2 0 {name=l102 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 320 0 0 {name=CM model=cap_mim_m3_1 W=22.56 L=22.56 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 1 0 {name=l103 sig_type=std_logic lab=VO1}
C {devices/lab_pin.sym} 1120 370 3 0 {name=l104 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M5
W=1.62
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -50 1 0 {name=l105 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l106 sig_type=std_logic lab=VO1}
C {devices/lab_pin.sym} 1420 50 3 0 {name=l107 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1440 0 2 0 {name=l108 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=M6
W=2.94
L=0.25
nf=1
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
C {devices/lab_pin.sym} 1420 210 3 0 {name=l109 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 1360 160 0 0 {name=l110 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 1420 110 1 0 {name=l111 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1440 160 2 0 {name=l112 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1400 320 0 0 {name=M7
W=14.70
L=0.25
nf=5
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
C {devices/lab_pin.sym} 1420 370 3 0 {name=l113 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l114 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 1420 270 1 0 {name=l115 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1440 320 2 0 {name=l116 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MBG
W=2.06
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -50 1 0 {name=l117 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l118 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1700 50 3 0 {name=l119 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1720 0 2 0 {name=l120 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1680 160 0 0 {name=M12
W=3.88
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 110 1 0 {name=l121 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1640 160 0 0 {name=l122 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1700 210 3 0 {name=l123 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1720 160 2 0 {name=l124 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 320 0 0 {name=CD model=cap_mim_m3_1 W=22.17 L=22.17 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1680 270 1 0 {name=l125 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1680 370 3 0 {name=l126 sig_type=std_logic lab=ND}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 480 0 0 {name=RD
L=9
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 430 1 0 {name=l127 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1680 530 3 0 {name=l128 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1640 480 0 0 {name=l129 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 1960 0 0 0 {name=MCB1
W=4.28
L=2
nf=1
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
C {devices/lab_pin.sym} 1980 50 3 0 {name=l130 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l131 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1980 -50 1 0 {name=l132 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2000 0 2 0 {name=l133 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1960 160 0 0 {name=MCB2
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 110 1 0 {name=l134 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1920 160 0 0 {name=l135 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1980 210 3 0 {name=l136 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2000 160 2 0 {name=l137 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 320 0 0 {name=CBC model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 270 1 0 {name=l138 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1960 370 3 0 {name=l139 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1960 480 0 0 {name=MCN
W=31.10
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 430 1 0 {name=l140 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1920 480 0 0 {name=l141 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1980 530 3 0 {name=l142 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2000 480 2 0 {name=l143 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1960 640 0 0 {name=MSN
W=30.90
L=2
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 590 1 0 {name=l144 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1920 640 0 0 {name=l145 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1980 690 3 0 {name=l146 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2000 640 2 0 {name=l147 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 1960 800 0 0 {name=MPS
W=4.28
L=2
nf=1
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
C {devices/lab_pin.sym} 1980 850 3 0 {name=l148 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1920 800 0 0 {name=l149 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1980 750 1 0 {name=l150 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2000 800 2 0 {name=l151 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 960 0 0 {name=CCN model=cap_mim_m3_1 W=29.81 L=29.81 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1960 910 1 0 {name=l152 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1960 1010 3 0 {name=l153 sig_type=std_logic lab=SNS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 1120 0 0 {name=CD2 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 1070 1 0 {name=l154 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1960 1170 3 0 {name=l155 sig_type=std_logic lab=SNS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MP
W=500.00
L=0.15
nf=100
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
C {devices/lab_pin.sym} 2260 50 3 0 {name=l156 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l157 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2260 -50 1 0 {name=l158 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2280 0 2 0 {name=l159 sig_type=std_logic lab=VIN}
