Whole regulator strap drop at 10 mA, tt 27 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/extracted/ldo.spice

* Regulating at VIN = 1.4 V, 10 mA drawn from VOUT, SNS on VOUT at the pin
X1 VIN VOUT VOUT VREF 0 ldo
VSUPPLY VIN 0 1.4
VREFERENCE VREF 0 1.2
ILOAD VOUT 0 10m
.nodeset v(vout)=1.2
.option klu pivtol=1e-10 pivrel=1e-2

.control
op
echo "supply current (A)"
print i(VSUPPLY)
echo "pieces of every net"
print all
quit
.endc
.end
