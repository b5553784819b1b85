Inner CM loop with a right-half-plane pair, loop broken at the input

* Third review, case R8: 50 uA, 100 pF, CM 25 pF, gm3 0.5 uS, second-stage pole at 8 MHz
.param gm1=10u gm2=10u gm3=0.5u gmp=0.73m r1=20meg r2=20meg rl=9.7k
.param c1=50f c2=1p cl=100p cm=25p r2a=1meg c2a={1/(6.283185307*8e6*r2a)}

* First stage, its Miller capacitor and the second-stage pole
Vin in 0 dc 0 ac 1
G1 0 vo1 in 0 {gm1}
R1 vo1 0 {r1}
C1 vo1 0 {c1}
CM vout vo1 {cm}
G2a 0 n2 vo1 0 {1/r2a}
R2a n2 0 {r2a}
C2a n2 0 {c2a}

* Second stage with gm3 and the pass device
G2 0 vg n2 0 {gm2}
G3 0 vg in 0 {gm3}
R2 vg 0 {r2}
C2 vg 0 {c2}
Gp vout 0 vg 0 {gmp}
RL vout 0 {rl}
CL vout 0 {cl}

.control
set num_threads=1
ac dec 100 1 10g
let tl = -v(vout)
* @MEASURE@
quit
.endc
.end
