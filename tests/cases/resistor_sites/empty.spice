* sites without a resistor, written for the resistor site tests
.subckt ldo VIN VOUT GND
C0 VOUT GND 1e-15
.ends
