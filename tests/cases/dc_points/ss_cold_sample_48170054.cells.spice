* The cells of bench dc
* ldo
.subckt ldo VIN VOUT SNS VREF GND
XMRN1 VBN VBN GND GND sky130_fd_pr__nfet_01v8 l=2 w=2.06 nf=1 m=1
XMRN2 VBP VBN NR GND sky130_fd_pr__nfet_01v8 l=2 w=16.48 nf=8 m=1
XRREF GND NR GND sky130_fd_pr__res_xhigh_po_0p35 l=73.44 mult=1 m=1
XMRP1 VBN VBP VIN VIN sky130_fd_pr__pfet_01v8 l=0.5 w=4.82 nf=1 m=1
XMRP2 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 l=0.5 w=4.82 nf=1 m=1
XMS1 VBP ST GND GND sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1
XMS2 STM VBN VIN VIN sky130_fd_pr__pfet_01v8 l=20 w=0.42 nf=1 m=1
XMS4 ST VBN STM VIN sky130_fd_pr__pfet_01v8 l=20 w=0.42 nf=1 m=1
XMS3 ST VBN GND GND sky130_fd_pr__nfet_01v8 l=2 w=2.06 nf=1 m=1
XMBR NT VBN GND GND sky130_fd_pr__nfet_01v8 l=2 w=2.06 nf=1 m=1
XM01 VRG VREF NT GND sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1 m=1
XM02 N03 VR NT GND sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1 m=1
XM03 N03 N03 VIN VIN sky130_fd_pr__pfet_01v8 l=0.25 w=23.64 nf=6 m=1
XM04 VRG N03 VIN VIN sky130_fd_pr__pfet_01v8 l=0.25 w=23.64 nf=6 m=1
XMR VR VRG VIN VIN sky130_fd_pr__pfet_01v8 l=0.25 w=94.56 nf=24 m=1
XCB VRG VR sky130_fd_pr__cap_mim_m3_1 w=31.98 l=31.98 m=1
XCR VR GND sky130_fd_pr__cap_mim_m3_1 w=54.99 l=54.99 m=1
XMBH VGH VBN GND GND sky130_fd_pr__nfet_01v8 l=2 w=2.06 nf=1 m=1
XMHa VGH VGH VR VR sky130_fd_pr__pfet_01v8 l=0.5 w=16.32 nf=4 m=1
XMHb VO1 VGH SNS SNS sky130_fd_pr__pfet_01v8 l=0.5 w=16.32 nf=4 m=1
XMBL VGL VBN GND GND sky130_fd_pr__nfet_01v8 l=2 w=2.06 nf=1 m=1
XMLa VGL VGL SNS SNS sky130_fd_pr__pfet_01v8 l=0.5 w=16.32 nf=4 m=1
XMLb N3 VGL VR VR sky130_fd_pr__pfet_01v8 l=0.5 w=16.32 nf=4 m=1
XCF SNS VGL sky130_fd_pr__cap_mim_m3_1 w=16.00 l=16.00 m=1
XM3 N3 N3 GND GND sky130_fd_pr__nfet_01v8 l=1 w=1.94 nf=1 m=1
XM4 VO1 N3 GND GND sky130_fd_pr__nfet_01v8 l=1 w=1.94 nf=1 m=1
XCM VOUT VO1 sky130_fd_pr__cap_mim_m3_1 w=31.98 l=31.98 m=1
XM5 N6 VO1 GND GND sky130_fd_pr__nfet_01v8 l=1 w=0.84 nf=1 m=1
XM6 N6 N6 VIN VIN sky130_fd_pr__pfet_01v8 l=0.25 w=1.53 nf=1 m=1
XM7 VG N6 VIN VIN sky130_fd_pr__pfet_01v8 l=0.25 w=7.65 nf=5 m=1
XMBG VG VBN GND GND sky130_fd_pr__nfet_01v8 l=2 w=14.42 nf=7 m=1
XM12 VG N3 GND GND sky130_fd_pr__nfet_01v8 l=1 w=3.88 nf=2 m=1
XCD VG ND sky130_fd_pr__cap_mim_m3_1 w=31.43 l=31.43 m=1
XRD VIN ND GND sky130_fd_pr__res_xhigh_po_0p35 l=9 mult=1 m=1
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 l=0.15 w=500.00 nf=100 m=1
.ends ldo
