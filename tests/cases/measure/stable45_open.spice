Two-pole loop near 45 deg of phase margin, loop broken at the input

* A0 = 1e4, poles at 100 rad/s and 7.07e5 rad/s
.param a0=1e4 p1=100 p2=7.07e5 gm=1m r1={a0/gm} c1={1/(p1*r1)} r2=1k c2={1/(p2*r2)}

Vin in 0 dc 0 ac 1
G1 0 n1 in 0 {gm}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 0 out n1 0 {1/r2}
R2 out 0 {r2}
C2 out 0 {c2}

.control
set num_threads=1
ac dec 200 1 1g
let tl = v(out)
* @MEASURE@
quit
.endc
.end
