* Bistable stand-in for the regulator
* The push current grows with VOUT - VREF four times faster than RBACK pulls
* back, so VOUT has three DC solutions at either load: one near VREF, which is
* unstable, and one beyond each bend of the tanh. An op started from the
* nodeset at 1.2 V finds the unstable one. CSLOW sets the growth time near
* 2 us, well above the kick transient's 0.1 us step; trapezoidal steps much
* longer than the growth time hide the instability.
.subckt ldo VIN VOUT SNS VREF GND
BPUSH GND VOUT I = 40m*tanh((V(SNS) - V(VREF))/0.1)
RBACK VOUT VREF 10
CSLOW VOUT GND 500n
.ends ldo
