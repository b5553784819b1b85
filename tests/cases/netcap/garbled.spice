* a capacitor line without its value
.subckt small VG GND
Cw0 GND vg__a_1t0
.ends
