* ldo_res with a resistor that ldo.sch lacks
.subckt ldo_res GND ND NR VIN
XRREF GND NR GND sky130_fd_pr__res_xhigh_po_0p35 L=73.44 mult=1 m=1
XRD VIN ND GND sky130_fd_pr__res_xhigh_po_0p35 L=9 mult=1 m=1
XRX VIN NR GND sky130_fd_pr__res_xhigh_po_0p35 L=9 mult=1 m=1
.ends
