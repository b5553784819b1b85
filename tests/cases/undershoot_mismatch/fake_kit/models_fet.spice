* Kit models for the undershoot_mismatch tests: thresholds without a mismatch term
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)}
msky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8__model l={l} w={w} delvto={delvto}
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8*(0.0230*8/l+0.9770)}
msky130_fd_pr__pfet_01v8 d g s b sky130_fd_pr__pfet_01v8__model l={l} w={w} delvto={delvto}
.ends sky130_fd_pr__pfet_01v8
