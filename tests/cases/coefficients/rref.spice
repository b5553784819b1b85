* RREF alone in subckt ldo, as xschem writes it
.subckt ldo r0 r1
XRREF r0 r1 r1 sky130_fd_pr__res_xhigh_po_0p35 L=73.44 mult=1 m=1
.ends
