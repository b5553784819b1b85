Inner CM loop with a right-half-plane pair, closed and kicked

* Third review, case R8, with the loop closed and a 10% kick of a 50 uA load
.param gm1=10u gm2=10u gm3=0.5u gmp=0.73m r1=20meg r2=20meg rl=9.7k
.param c1=50f c2=1p cl=100p cm=25p r2a=1meg c2a={1/(6.283185307*8e6*r2a)}

* First stage on the output, its Miller capacitor and the second-stage pole
G1 0 vo1 vout 0 {gm1}
R1 vo1 0 {r1}
C1 vo1 0 {c1}
CM vout vo1 {cm}
G2a 0 n2 vo1 0 {1/r2a}
R2a n2 0 {r2a}
C2a n2 0 {c2a}

* Second stage with gm3, the pass device and the kick
G2 0 vg n2 0 {gm2}
G3 0 vg vout 0 {gm3}
R2 vg 0 {r2}
C2 vg 0 {c2}
Gp vout 0 vg 0 {gmp}
RL vout 0 {rl}
CL vout 0 {cl}
Ikick vout 0 dc 0 pwl(0 0 1u 0 1.01u 5u)

.control
set num_threads=1
tran 2n 21u 0 2n
let ring_v = v(vout)
let kick_s = 1u
let window_s = 20u
* @MEASURE@
quit
.endc
.end
