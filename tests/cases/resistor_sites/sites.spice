* sites, written for the resistor site tests
.subckt ldo VIN VOUT GND
X0 VOUT__label1xn1 vg__a_300_400t1 GND__label3xn2 GND sky130_fd_pr__nfet_01v8 w=1 l=1
Rw0 VOUT VOUT__label1xn1 0.5
Rw1 VOUT__label1xn2 VOUT__label1xn1 0.5
Rw2 VIN__label4xn1 VIN 0.25
Rw3 VOUT__label1xn3 VOUT__label1xn2 0.5
Rw4 vbn__a_100_200t1 vbn__a_100_200n9 2.0
Rw5 GND__label3xn1 GND 0.1
C0 VOUT GND 1e-15
.ends
