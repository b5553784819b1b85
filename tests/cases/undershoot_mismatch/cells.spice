** cells for the undershoot_mismatch tests, in the form signoff sim writes for the schematic
.subckt ldo VIN VOUT SNS VREF GND
XMRN1 VBN VBN GND GND sky130_fd_pr__nfet_01v8 l=2 w=2.06 nf=1 m=1
XRREF GND NR GND sky130_fd_pr__res_xhigh_po_0p35 l=73.44 mult=1 m=1
XMRP1 VBN VBP VIN VIN sky130_fd_pr__pfet_01v8 l=0.5 w=4.82 nf=1 m=1
XMBG VG VBN GND GND sky130_fd_pr__nfet_01v8 l=2 w=2.06 nf=1 m=1
XCM VG VOUT sky130_fd_pr__cap_mim_m3_1 l=20 w=20
.ends ldo
.subckt spare A B
XMSPARE A B A A sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 m=1
.ends spare
