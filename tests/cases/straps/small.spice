* two fingers with their metal and contacts, in the form of Magic's extraction
.subckt small GND VG VIN VOUT
X0 VOUT__label1xt0 VG VIN__label0xt0 VIN__label0xt9 sky130_fd_pr__pfet_01v8 w=5 l=0.15
X1 VIN__label0xt1 VG VOUT__label1xt1 VIN__label0xt9 sky130_fd_pr__pfet_01v8 w=5 l=0.15
R0 VIN VIN__label0xn1 0.5
R1 VIN__label0xn1 VIN__label0xn2 0.3
R2 VIN__label0xn1 VIN__label0xt0 94.0
R3 VIN__label0xn2 VIN__label0xt1 188.0
R4 VOUT VOUT__label1xn1 0.4
R5 VOUT__label1xn1 VOUT__label1xt0 94.0
R6 VOUT__label1xn1 VOUT__label1xt1 94.0
.ends
