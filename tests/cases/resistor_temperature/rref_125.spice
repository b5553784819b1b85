* res_xhigh_po_0p35 of L = 73.44 um (RREF) at 125 C, res corner nom; prints its resistance at 50 mV
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
.temp 125
V1 a 0 0.05
X1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=73.44
.control
op
let r = 0.05/(-i(v1))
echo temp 125 r_ohm = $&r
quit
.endc
.end
