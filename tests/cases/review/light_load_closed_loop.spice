Light-load closed loop, w0 32 Mrad/s, Q 4, GBW 0.3 w0

* Loop numbers
.param w0=3.2e7 q=4 ratio=0.3
.param gm=1m cint={gm/(ratio*w0)} rint=1g
.param cres=1n lres={1/(w0*w0*cres)} rres={sqrt(lres/cres)/q}

* Reference step
Vref ref 0 dc 0 pwl(0 0 1n 1m)

* Dominant pole on the error
Gint 0 int ref fb {gm}
Cint int 0 {cint}
Rint int 0 {rint}

* Second-order section
Gdrive 0 mid int 0 {1/rres}
Rres mid 0 {rres}
Lres mid cap {lres}
Cres cap 0 {cres}
Efb fb 0 cap 0 1

.control
set num_threads=1

* Find the closed-loop poles
* Inject current at the integrator node because the solver shorts a voltage input port, which opens the loop.
echo "solving closed-loop poles"
pz int 0 fb 0 cur pol
print all

* Step the reference and watch the swing grow
echo "stepping the reference by 1 mV"
tran 1n 10u
meas tran pp_1us pp v(fb) from=1u to=2u
meas tran pp_5us pp v(fb) from=5u to=6u
meas tran pp_9us pp v(fb) from=9u to=10u
quit
.endc

.end
