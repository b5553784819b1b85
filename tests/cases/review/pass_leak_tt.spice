Pass-device leakage near the gate pull-up limit, tt 27 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* Pass device, 1000 um in 200 fingers, bulk on VIN
Xpass vout vg vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=1000 nf=200
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* Bias
Vin vin 0 1.8
Vsg vin vg 0.15
Vout vout 0 1.2

.control
set num_threads=1

* Step the gate below VIN
echo "stepping the gate below VIN"
foreach step 0 0.10 0.15 0.20
  alter vsg dc = $step
  op
  let id_ua = 1e6*i(vout)
  echo "vsg_v = $step id_ua = $&id_ua"
  destroy all
end

* Find the gate drive for 10 uA
echo "sweeping the gate for the 10 uA point"
dc vsg 0 0.5 1m
let id = i(vout)
meas dc vsg_10ua_v when id=10u
quit
.endc

.end
