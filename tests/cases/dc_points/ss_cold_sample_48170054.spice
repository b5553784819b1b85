* run at ss, 1.4 V, -40 C, res high, cap high
* Mismatch sample 48170054 at ss_cold, as signoff wrote it for the chained dc
* bench of commit c45a3b5 with
*   signoff sim signoff/ldo.toml dc --corner ss_cold --schematic --samples 100 --seed 4817 -j 2
* and ran it with ngspice -b in the run folder. The kit's path is replaced by
* @PDK_ROOT@ and cells.spice is ss_cold_sample_48170054.cells.spice, the
* regulator as it stood then. The chained ops read VOUT = 1.131 V at 1.8 V and
* 10 mA, where a fresh op and a 200 us ramp transient read 1.1868 V.
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/ss.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=48170054 
.temp -40
.param vdd=1.4
.include cells.spice
x1 vin vout vout vref 0 ldo
VREF vref 0 1.2
VIN vin 0 {vdd}
ILOAD vout 0 dc {iload}
CL vout 0 {cload} m=1
.param iload=50u cload=10p
.nodeset v(vout)=1.2
.option gminsteps=0
.control
set num_threads=1
alter ILOAD dc = 50u
op
let value = v(vout)
set light = $&value
alter ILOAD dc = 10m
op
let value = v(vout)
set heavy = $&value
alter VIN dc = 1.4
op
let value = v(vout)
set heavy_low = $&value
alter ILOAD dc = 50u
op
let value = v(vout)
set light_low = $&value
alter VIN dc = 1.8
op
let value = v(vout)
set light_high = $&value
alter ILOAD dc = 10m
op
let value = v(vout)
set heavy_high = $&value
echo VOUT at the corner: $light V at 50 uA, $heavy V at 10 mA
echo VOUT at 1.4 V: $light_low V and $heavy_low V, at 1.8 V: $light_high V and $heavy_high V
let error_light = 100*abs($light/1.2 - 1)
let error_heavy = 100*abs($heavy/1.2 - 1)
let vout_error = max(error_light, error_heavy)
let load_reg = ($light - $heavy)/9.95e-3*1e3
let line_light = abs($light_high - $light_low)/0.4*1e3
let line_heavy = abs($heavy_high - $heavy_low)/0.4*1e3
let line_reg = max(line_light, line_heavy)
echo vout_error_pct = $&vout_error
echo load_reg_uv_ma = $&load_reg
echo line_reg_mv_v = $&line_reg
quit
.endc
.param vdd=1.4
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
