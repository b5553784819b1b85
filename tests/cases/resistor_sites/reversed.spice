* sites with cell_b holding the most, written for the resistor site tests
.subckt ldo VIN VOUT GND
Rw0 VOUT VOUT__label1xn1 0.5
Rw1 GND__label3xn1 GND 0.1
Rw2 GND__label3xn2 GND__label3xn1 0.1
Rw3 vg__a_300_400t1 vg 1.5
Rw4 VOUT__label1xn3 VOUT 0.5
Rw5 vbn__a_100_200t1 vbn__a_100_200n9 2.0
.ends
