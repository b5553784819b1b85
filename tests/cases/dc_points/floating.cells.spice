* Stand-in for the regulator with no DC path at VOUT
* VOUT reaches the rest of the circuit through a capacitor only, so the load
* current has nowhere to go and no operating point exists.
.subckt ldo VIN VOUT SNS VREF GND
CFLOAT VOUT VREF 1p
RIN VIN GND 1k
.ends ldo
