** cells without a transistor in ldo, for the undershoot_mismatch tests
.subckt ldo VIN VOUT SNS VREF GND
XRREF GND NR GND sky130_fd_pr__res_xhigh_po_0p35 l=73.44 mult=1 m=1
XCM VG VOUT sky130_fd_pr__cap_mim_m3_1 l=20 w=20
.ends ldo
.subckt spare A B
XMSPARE A B A A sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 m=1
.ends spare
