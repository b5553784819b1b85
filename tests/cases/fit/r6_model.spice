* three-node LDO model with gm3 and the CM feed-forward, review case R6

* the loop is broken at the sense input IN
Vin in 0 dc 0 ac 1

* first stage: gm1 into VO1
G1 0 vo1 in 0 10u
R1 vo1 0 20meg
C1 vo1 0 50f

* second stage: gm2 from VO1 and gm3 from the input into VG
G2 0 vg vo1 0 10u
G3 0 vg in 0 0.5u
R2 vg 0 20meg
C2 vg 0 1p

* pass device: gmp from VG pulls VOUT down
Gpass vout 0 vg 0 0.73m
RL vout 0 13k
CL vout 0 100p

* Miller capacitor from VOUT back to VO1
CM vout vo1 22p

.control
set num_threads=1
ac dec 20 1 10g
let loop = -v(vout) / v(in)
wrdata r6_loop.txt loop
quit
.endc
.end
