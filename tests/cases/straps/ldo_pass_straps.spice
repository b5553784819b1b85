Pass array strap drop at 10 mA, tt 27 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/extracted/ldo_pass.spice

* Gate fully on, 10 mA drawn from VOUT
X1 GND VG VIN VOUT ldo_pass
VSUPPLY VIN 0 1.4
VGATE VG 0 0
ILOAD VOUT 0 10m

.control
op
echo "supply current (A)"
print i(VSUPPLY)
echo "pieces of VIN and VOUT"
print all
quit
.endc
.end
