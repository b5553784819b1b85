* sites with a resistor on no rnode, written for the resistor site tests
.subckt ldo VIN VOUT GND
Rw0 VOUT VOUT__label1xn1 0.5
Rw1 VOUT__label1xn7 VOUT 0.5
.ends
