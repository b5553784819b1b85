v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -80 {lab=vin}
N 100 0 120 0 {lab=vout}
N -120 20 -100 20 {lab=sns}
N -120 -20 -100 -20 {lab=vref}
N 0 80 0 100 {lab=0}
N -400 250 -400 270 {lab=vref}
N -400 330 -400 350 {lab=0}
N -240 250 -240 270 {lab=vin}
N -240 330 -240 350 {lab=0}
N -80 250 -80 270 {lab=vout}
N -80 330 -80 350 {lab=0}
N 80 250 80 270 {lab=vout}
N 80 330 80 350 {lab=0}
N 240 250 240 270 {lab=sns}
N 240 330 240 350 {lab=vout}
N 400 250 400 270 {lab=0}
N 400 330 400 350 {lab=sns}
C {ldo.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -100 2 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 120 0 2 0 {name=l2 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -120 20 0 0 {name=l3 sig_type=std_logic lab=sns}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l4 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 100 2 0 {name=l5 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 300 0 0 {name=VREF value=1.2}
C {devices/lab_pin.sym} -400 250 1 0 {name=l6 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -400 350 3 0 {name=l7 sig_type=std_logic lab=0}
C {devices/vsource.sym} -240 300 0 0 {name=VIN value=\{vdd\}}
C {devices/lab_pin.sym} -240 250 1 0 {name=l8 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -240 350 3 0 {name=l9 sig_type=std_logic lab=0}
C {devices/isource.sym} -80 300 0 0 {name=ILOAD value="dc \{iload\} pwl(0 \{iload\} 2u \{iload\} 2.01u \{1.1*iload\})"}
C {devices/lab_pin.sym} -80 250 1 0 {name=l10 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -80 350 3 0 {name=l11 sig_type=std_logic lab=0}
C {devices/capa.sym} 80 300 0 0 {name=CL m=1 value=\{cload\}}
C {devices/lab_pin.sym} 80 250 1 0 {name=l12 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 80 350 3 0 {name=l13 sig_type=std_logic lab=0}
C {devices/vsource.sym} 240 300 0 0 {name=Vtian value="dc 0 ac 0"}
C {devices/lab_pin.sym} 240 250 1 0 {name=l14 sig_type=std_logic lab=sns}
C {devices/lab_pin.sym} 240 350 3 0 {name=l15 sig_type=std_logic lab=vout}
C {devices/isource.sym} 400 300 0 0 {name=Itian value="dc 0 ac 0"}
C {devices/lab_pin.sym} 400 250 1 0 {name=l16 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 400 350 3 0 {name=l17 sig_type=std_logic lab=sns}
C {devices/code_shown.sym} 300 -300 0 0 {name=MEASURE only_toplevel=false value=".param iload=50u cload=10p
.nodeset v(vout)=1.2
.option gminsteps=0
.control
set num_threads=1

* Run the Tian probe: voltage injection, then current injection
alter @vtian[acmag] = 1
alter @itian[acmag] = 0
ac dec 100 1 10g
set voltage_plot = $curplot
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 100 1 10g
let vx1 = \{$voltage_plot\}.v(sns)
let ix1 = \{$voltage_plot\}.i(vtian)
let vx2 = v(sns)
let ix2 = i(vtian)
let tl = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
wrdata loopgain.txt tl

* Margins of the loop gain in vector tl, over the sweep's frequency
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
let tl_f = real(frequency)
let tl_n = length(tl_f)
let pm_least = 1e9
let gm_least = 1e9
let unity_count = 0
let phase_count = 0
let unity_first = 0
let i = 1
while i < tl_n
  let lo = tl_db[i-1]
  let hi = tl_db[i]
  if lo*hi <= 0
    if lo ne hi
      let frac = lo/(lo-hi)
      let fx = exp(ln(tl_f[i-1]) + frac*(ln(tl_f[i])-ln(tl_f[i-1])))
      let pmx = 180 + tl_deg[i-1] + frac*(tl_deg[i]-tl_deg[i-1])
      let unity_count = unity_count + 1
      if unity_first = 0
        if lo > 0
          let unity_first = fx
        end
      end
      if lo > 0
        echo unity crossing $&unity_count, downward, at $&fx Hz: margin $&pmx deg
      else
        echo unity crossing $&unity_count, upward, at $&fx Hz: margin $&pmx deg
      end
      if pmx < pm_least
        let pm_least = pmx
      end
    end
  end
  let klo = floor((tl_deg[i-1]+180)/360)
  let khi = floor((tl_deg[i]+180)/360)
  if klo ne khi
    let target = 360*max(klo,khi) - 180
    let frac = (target-tl_deg[i-1])/(tl_deg[i]-tl_deg[i-1])
    let fx = exp(ln(tl_f[i-1]) + frac*(ln(tl_f[i])-ln(tl_f[i-1])))
    let gmx = -(tl_db[i-1] + frac*(tl_db[i]-tl_db[i-1]))
    let phase_count = phase_count + 1
    echo phase crossing at $&fx Hz ($&target deg): gain margin $&gmx dB
    if gmx < gm_least
      let gm_least = gmx
    end
  end
  let i = i + 1
end
if phase_count = 0
  let gm_least = -tl_db[tl_n-1]
  echo the phase never reaches -180 deg in the sweep: gain_margin_db is the attenuation at the top frequency
end
let gain_dc = tl_db[0]
echo gain_db = $&gain_dc
if unity_first > 0
  echo pm_deg = $&pm_least
  echo gbw_hz = $&unity_first
  echo gain_margin_db = $&gm_least
else
  echo the loop gain never crosses unity downward: no phase margin can be read
end

* Kick the load by 10% and time the window from the lowest crossing
set window = 20e-6
if unity_first > 0
  let window_guess = max(20e-6, 10/unity_first)
  set window = $&window_guess
end
let window_s = $window
let kick_s = 2e-6
let tran_stop = kick_s + window_s
let tran_step = window_s/4000
tran $&tran_step $&tran_stop
let window_s = $window
let kick_s = 2e-6
let ring_v = v(vout)

* Ring ratio of the vector ring_v after the kick at kick_s, over window_s
let ring_t1 = kick_s
let ring_t2 = kick_s + window_s/2
let ring_t3 = kick_s + window_s
meas tran ring_first pp ring_v from=$&ring_t1 to=$&ring_t2
meas tran ring_second pp ring_v from=$&ring_t2 to=$&ring_t3
if ring_first > 0
  let ring = ring_second/ring_first
  echo kick response: $&ring_first V peak-to-peak in the first half, $&ring_second V in the second
  echo ring_ratio = $&ring
else
  echo the kick moved VOUT by nothing: no ring ratio can be read
end
quit
.endc"}
