* Kit globals for the undershoot_mismatch tests: an nfet coefficient and no pfet one
.param
+ mismatch_factor = 1
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
