** Lone resistor bench with 50 mV across subckt ldo, whose copy here the run replaces
x1 a 0 ldo
V1 a 0 0.05
.control
op
let r = 0.05/(-i(v1))
echo r_ohm = $&r
quit
.endc

.subckt ldo r0 r1
R1 r0 r1 1
.ends

.end
