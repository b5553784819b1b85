* two nets in pieces, in the form of Magic's extraction
.subckt small VG SN GND VIN
X0 vg__a_1t0 vg VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.15
R0 vg vg__a_1t0 10.5
Cw0 GND vg__a_1t0 2e-15
Cw1 vg GND 1e-15
Cw2 VIN__label0xn1 vg__a_1t0 3e-15
Cw3 vg__a_1t0 vg 5e-15
Cw4 sn__a_2n1 VIN 4e-15
Cw5 sn GND 0.5e-15
.ends
