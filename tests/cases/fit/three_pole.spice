* three-pole loop: dominant pole and a complex pair at Q = 0.7 and Q = 4

* gain stage: 1 mS into 10 Mohm || 10 pF, so 80 dB with its pole at 1e4 rad/s
Vin in 0 dc 0 ac 1
Gstage 0 stage in 0 1m
Rstage stage 0 10meg
Cstage stage 0 10p

* second-order sections: 1 uH and 100 pF put w0 at 1e8 rad/s, Q = sqrt(L/C)/R
Ebuffer drive 0 stage 0 1
Rdamped drive damped_mid 142.857142857
Ldamped damped_mid damped 1u
Cdamped damped 0 100p
Rpeaked drive peaked_mid 25
Lpeaked peaked_mid peaked 1u
Cpeaked peaked 0 100p

.control
set num_threads=1
ac dec 20 1 10g
let loop_damped = v(damped) / v(in)
let loop_peaked = v(peaked) / v(in)
wrdata three_pole_q0p7.txt loop_damped
wrdata three_pole_q4.txt loop_peaked
quit
.endc
.end
