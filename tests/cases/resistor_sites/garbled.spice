* sites with a resistor line short of its value, written for the resistor site tests
.subckt ldo VIN VOUT GND
Rw0 VOUT VOUT__label1xn1
.ends
