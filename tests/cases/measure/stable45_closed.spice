Two-pole loop near 45 deg of phase margin, closed and kicked

* A0 = 1e4, poles at 100 rad/s and 7.07e5 rad/s, reference stepped by 1 mV
.param a0=1e4 p1=100 p2=7.07e5 gm=1m r1={a0/gm} c1={1/(p1*r1)} r2=1k c2={1/(p2*r2)}

Vref ref 0 dc 0 pwl(0 0 1u 0 1.01u 1m)
G1 0 n1 ref out {gm}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 0 out n1 0 {1/r2}
R2 out 0 {r2}
C2 out 0 {c2}

.control
set num_threads=1
tran 1n 91u 0 1n
let ring_v = v(out)
let kick_s = 1u
let window_s = 90u
* @MEASURE@
quit
.endc
.end
