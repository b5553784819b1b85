Light-load closed loop, w0 32 Mrad/s, Q 4, GBW 0.3 w0, kicked

* Second review, case R1, with the reference stepped by 1 mV
.param w0=3.2e7 q=4 ratio=0.3
.param gm=1m cint={gm/(ratio*w0)} rint=1g
.param cres=1n lres={1/(w0*w0*cres)} rres={sqrt(lres/cres)/q}

Vref ref 0 dc 0 pwl(0 0 1u 0 1.001u 1m)
Gint 0 int ref fb {gm}
Cint int 0 {cint}
Rint int 0 {rint}
Gdrive 0 mid int 0 {1/rres}
Rres mid 0 {rres}
Lres mid cap {lres}
Cres cap 0 {cres}
Efb fb 0 cap 0 1

.control
set num_threads=1
tran 1n 3u 0 1n
let ring_v = v(fb)
let kick_s = 1u
let window_s = 2u
* @MEASURE@
quit
.endc
.end
