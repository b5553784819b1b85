* sites on and just past cell_a's right edge, written for the resistor site tests
.subckt ldo VIN VOUT GND
Rw0 VOUT__label1xn2 VOUT 0.5
Rw1 VOUT__label1xn3 VOUT 0.5
.ends
