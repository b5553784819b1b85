* ldo_res cut off before its end
.subckt ldo_res GND ND NR VIN
XRREF GND NR GND sky130_fd_pr__res_xhigh_po_0p35 L=73.44 mult=1 m=1
