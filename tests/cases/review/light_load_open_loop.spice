Light-load open loop, w0 32 Mrad/s, Q 4, GBW 0.3 w0

* Loop numbers
.param w0=3.2e7 q=4 ratio=0.3
.param gm=1m cint={gm/(ratio*w0)} rint=1g
.param cres=1n lres={1/(w0*w0*cres)} rres={sqrt(lres/cres)/q}

* Dominant pole
Vin in 0 dc 0 ac 1
Gint 0 int in 0 {gm}
Cint int 0 {cint}
Rint int 0 {rint}

* Second-order section
Gdrive 0 mid int 0 {1/rres}
Rres mid 0 {rres}
Lres mid cap {lres}
Cres cap 0 {cres}
Eout out 0 cap 0 1

.control
set num_threads=1

* Sweep the loop gain
echo "sweeping the open loop"
ac dec 200 1 1g
let mag = db(v(out))
let ph = 180/pi*cph(v(out))
let f = real(frequency)
let n = length(f)

* List every unity-gain crossing
let worst = 1000
let count = 0
let i = 1
while i < n
  let lo = mag[i-1]
  let hi = mag[i]
  if lo*hi <= 0
    if lo ne hi
      let t = lo/(lo-hi)
      let fx = exp(ln(f[i-1]) + t*(ln(f[i])-ln(f[i-1])))
      let pm = 180 + ph[i-1] + t*(ph[i]-ph[i-1])
      let count = count + 1
      echo "unity crossing $&count: f_hz = $&fx pm_deg = $&pm"
      if pm < worst
        let worst = pm
      end
    end
  end
  let i = i + 1
end
echo "unity_crossings = $&count"
echo "pm_least_deg = $&worst"

* Find the -180 degree crossing
let i = 1
while i < n
  let lo = ph[i-1] + 180
  let hi = ph[i] + 180
  if lo*hi <= 0
    if lo ne hi
      let t = lo/(lo-hi)
      let fx = exp(ln(f[i-1]) + t*(ln(f[i])-ln(f[i-1])))
      let gx = mag[i-1] + t*(mag[i]-mag[i-1])
      echo "phase -180 crossing: f_hz = $&fx gain_db = $&gx"
    end
  end
  let i = i + 1
end
quit
.endc

.end
