* LDO operating point at tt
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
.include "@ROOT@/build/ldo/ldo.spice"
.temp 27
VIN vin 0 1.6
VREF vref 0 1.2
ILOAD vout 0 50u
X1 vin vout vout vref 0 ldo
.nodeset v(vout)=1.2
.control
alter ILOAD dc = 50u
op
echo "load 50u"
echo "vout = $&v(vout)"
echo "MRN1 id = $&@m.x1.xmrn1.msky130_fd_pr__nfet_01v8[id]"
echo "MRN1 gm = $&@m.x1.xmrn1.msky130_fd_pr__nfet_01v8[gm]"
echo "MRN1 vds = $&@m.x1.xmrn1.msky130_fd_pr__nfet_01v8[vds]"
echo "MRN1 vdsat = $&@m.x1.xmrn1.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MRN1 vgs = $&@m.x1.xmrn1.msky130_fd_pr__nfet_01v8[vgs]"
echo "MRN1 vth = $&@m.x1.xmrn1.msky130_fd_pr__nfet_01v8[vth]"
echo "MRN2 id = $&@m.x1.xmrn2.msky130_fd_pr__nfet_01v8[id]"
echo "MRN2 gm = $&@m.x1.xmrn2.msky130_fd_pr__nfet_01v8[gm]"
echo "MRN2 vds = $&@m.x1.xmrn2.msky130_fd_pr__nfet_01v8[vds]"
echo "MRN2 vdsat = $&@m.x1.xmrn2.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MRN2 vgs = $&@m.x1.xmrn2.msky130_fd_pr__nfet_01v8[vgs]"
echo "MRN2 vth = $&@m.x1.xmrn2.msky130_fd_pr__nfet_01v8[vth]"
echo "MRP1 id = $&@m.x1.xmrp1.msky130_fd_pr__pfet_01v8[id]"
echo "MRP1 gm = $&@m.x1.xmrp1.msky130_fd_pr__pfet_01v8[gm]"
echo "MRP1 vds = $&@m.x1.xmrp1.msky130_fd_pr__pfet_01v8[vds]"
echo "MRP1 vdsat = $&@m.x1.xmrp1.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MRP1 vgs = $&@m.x1.xmrp1.msky130_fd_pr__pfet_01v8[vgs]"
echo "MRP1 vth = $&@m.x1.xmrp1.msky130_fd_pr__pfet_01v8[vth]"
echo "MRP2 id = $&@m.x1.xmrp2.msky130_fd_pr__pfet_01v8[id]"
echo "MRP2 gm = $&@m.x1.xmrp2.msky130_fd_pr__pfet_01v8[gm]"
echo "MRP2 vds = $&@m.x1.xmrp2.msky130_fd_pr__pfet_01v8[vds]"
echo "MRP2 vdsat = $&@m.x1.xmrp2.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MRP2 vgs = $&@m.x1.xmrp2.msky130_fd_pr__pfet_01v8[vgs]"
echo "MRP2 vth = $&@m.x1.xmrp2.msky130_fd_pr__pfet_01v8[vth]"
echo "MS1 id = $&@m.x1.xms1.msky130_fd_pr__nfet_01v8[id]"
echo "MS1 gm = $&@m.x1.xms1.msky130_fd_pr__nfet_01v8[gm]"
echo "MS1 vds = $&@m.x1.xms1.msky130_fd_pr__nfet_01v8[vds]"
echo "MS1 vdsat = $&@m.x1.xms1.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MS1 vgs = $&@m.x1.xms1.msky130_fd_pr__nfet_01v8[vgs]"
echo "MS1 vth = $&@m.x1.xms1.msky130_fd_pr__nfet_01v8[vth]"
echo "MS2 id = $&@m.x1.xms2.msky130_fd_pr__pfet_01v8[id]"
echo "MS2 gm = $&@m.x1.xms2.msky130_fd_pr__pfet_01v8[gm]"
echo "MS2 vds = $&@m.x1.xms2.msky130_fd_pr__pfet_01v8[vds]"
echo "MS2 vdsat = $&@m.x1.xms2.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MS2 vgs = $&@m.x1.xms2.msky130_fd_pr__pfet_01v8[vgs]"
echo "MS2 vth = $&@m.x1.xms2.msky130_fd_pr__pfet_01v8[vth]"
echo "MS4 id = $&@m.x1.xms4.msky130_fd_pr__pfet_01v8[id]"
echo "MS4 gm = $&@m.x1.xms4.msky130_fd_pr__pfet_01v8[gm]"
echo "MS4 vds = $&@m.x1.xms4.msky130_fd_pr__pfet_01v8[vds]"
echo "MS4 vdsat = $&@m.x1.xms4.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MS4 vgs = $&@m.x1.xms4.msky130_fd_pr__pfet_01v8[vgs]"
echo "MS4 vth = $&@m.x1.xms4.msky130_fd_pr__pfet_01v8[vth]"
echo "MS3 id = $&@m.x1.xms3.msky130_fd_pr__nfet_01v8[id]"
echo "MS3 gm = $&@m.x1.xms3.msky130_fd_pr__nfet_01v8[gm]"
echo "MS3 vds = $&@m.x1.xms3.msky130_fd_pr__nfet_01v8[vds]"
echo "MS3 vdsat = $&@m.x1.xms3.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MS3 vgs = $&@m.x1.xms3.msky130_fd_pr__nfet_01v8[vgs]"
echo "MS3 vth = $&@m.x1.xms3.msky130_fd_pr__nfet_01v8[vth]"
echo "MBR id = $&@m.x1.xmbr.msky130_fd_pr__nfet_01v8[id]"
echo "MBR gm = $&@m.x1.xmbr.msky130_fd_pr__nfet_01v8[gm]"
echo "MBR vds = $&@m.x1.xmbr.msky130_fd_pr__nfet_01v8[vds]"
echo "MBR vdsat = $&@m.x1.xmbr.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MBR vgs = $&@m.x1.xmbr.msky130_fd_pr__nfet_01v8[vgs]"
echo "MBR vth = $&@m.x1.xmbr.msky130_fd_pr__nfet_01v8[vth]"
echo "M01 id = $&@m.x1.xm01.msky130_fd_pr__nfet_01v8[id]"
echo "M01 gm = $&@m.x1.xm01.msky130_fd_pr__nfet_01v8[gm]"
echo "M01 vds = $&@m.x1.xm01.msky130_fd_pr__nfet_01v8[vds]"
echo "M01 vdsat = $&@m.x1.xm01.msky130_fd_pr__nfet_01v8[vdsat]"
echo "M01 vgs = $&@m.x1.xm01.msky130_fd_pr__nfet_01v8[vgs]"
echo "M01 vth = $&@m.x1.xm01.msky130_fd_pr__nfet_01v8[vth]"
echo "M02 id = $&@m.x1.xm02.msky130_fd_pr__nfet_01v8[id]"
echo "M02 gm = $&@m.x1.xm02.msky130_fd_pr__nfet_01v8[gm]"
echo "M02 vds = $&@m.x1.xm02.msky130_fd_pr__nfet_01v8[vds]"
echo "M02 vdsat = $&@m.x1.xm02.msky130_fd_pr__nfet_01v8[vdsat]"
echo "M02 vgs = $&@m.x1.xm02.msky130_fd_pr__nfet_01v8[vgs]"
echo "M02 vth = $&@m.x1.xm02.msky130_fd_pr__nfet_01v8[vth]"
echo "M03 id = $&@m.x1.xm03.msky130_fd_pr__pfet_01v8[id]"
echo "M03 gm = $&@m.x1.xm03.msky130_fd_pr__pfet_01v8[gm]"
echo "M03 vds = $&@m.x1.xm03.msky130_fd_pr__pfet_01v8[vds]"
echo "M03 vdsat = $&@m.x1.xm03.msky130_fd_pr__pfet_01v8[vdsat]"
echo "M03 vgs = $&@m.x1.xm03.msky130_fd_pr__pfet_01v8[vgs]"
echo "M03 vth = $&@m.x1.xm03.msky130_fd_pr__pfet_01v8[vth]"
echo "M04 id = $&@m.x1.xm04.msky130_fd_pr__pfet_01v8[id]"
echo "M04 gm = $&@m.x1.xm04.msky130_fd_pr__pfet_01v8[gm]"
echo "M04 vds = $&@m.x1.xm04.msky130_fd_pr__pfet_01v8[vds]"
echo "M04 vdsat = $&@m.x1.xm04.msky130_fd_pr__pfet_01v8[vdsat]"
echo "M04 vgs = $&@m.x1.xm04.msky130_fd_pr__pfet_01v8[vgs]"
echo "M04 vth = $&@m.x1.xm04.msky130_fd_pr__pfet_01v8[vth]"
echo "MR id = $&@m.x1.xmr.msky130_fd_pr__pfet_01v8[id]"
echo "MR gm = $&@m.x1.xmr.msky130_fd_pr__pfet_01v8[gm]"
echo "MR vds = $&@m.x1.xmr.msky130_fd_pr__pfet_01v8[vds]"
echo "MR vdsat = $&@m.x1.xmr.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MR vgs = $&@m.x1.xmr.msky130_fd_pr__pfet_01v8[vgs]"
echo "MR vth = $&@m.x1.xmr.msky130_fd_pr__pfet_01v8[vth]"
echo "MBH id = $&@m.x1.xmbh.msky130_fd_pr__nfet_01v8[id]"
echo "MBH gm = $&@m.x1.xmbh.msky130_fd_pr__nfet_01v8[gm]"
echo "MBH vds = $&@m.x1.xmbh.msky130_fd_pr__nfet_01v8[vds]"
echo "MBH vdsat = $&@m.x1.xmbh.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MBH vgs = $&@m.x1.xmbh.msky130_fd_pr__nfet_01v8[vgs]"
echo "MBH vth = $&@m.x1.xmbh.msky130_fd_pr__nfet_01v8[vth]"
echo "MHa id = $&@m.x1.xmha.msky130_fd_pr__pfet_01v8[id]"
echo "MHa gm = $&@m.x1.xmha.msky130_fd_pr__pfet_01v8[gm]"
echo "MHa vds = $&@m.x1.xmha.msky130_fd_pr__pfet_01v8[vds]"
echo "MHa vdsat = $&@m.x1.xmha.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MHa vgs = $&@m.x1.xmha.msky130_fd_pr__pfet_01v8[vgs]"
echo "MHa vth = $&@m.x1.xmha.msky130_fd_pr__pfet_01v8[vth]"
echo "MHb id = $&@m.x1.xmhb.msky130_fd_pr__pfet_01v8[id]"
echo "MHb gm = $&@m.x1.xmhb.msky130_fd_pr__pfet_01v8[gm]"
echo "MHb vds = $&@m.x1.xmhb.msky130_fd_pr__pfet_01v8[vds]"
echo "MHb vdsat = $&@m.x1.xmhb.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MHb vgs = $&@m.x1.xmhb.msky130_fd_pr__pfet_01v8[vgs]"
echo "MHb vth = $&@m.x1.xmhb.msky130_fd_pr__pfet_01v8[vth]"
echo "MBL id = $&@m.x1.xmbl.msky130_fd_pr__nfet_01v8[id]"
echo "MBL gm = $&@m.x1.xmbl.msky130_fd_pr__nfet_01v8[gm]"
echo "MBL vds = $&@m.x1.xmbl.msky130_fd_pr__nfet_01v8[vds]"
echo "MBL vdsat = $&@m.x1.xmbl.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MBL vgs = $&@m.x1.xmbl.msky130_fd_pr__nfet_01v8[vgs]"
echo "MBL vth = $&@m.x1.xmbl.msky130_fd_pr__nfet_01v8[vth]"
echo "MLa id = $&@m.x1.xmla.msky130_fd_pr__pfet_01v8[id]"
echo "MLa gm = $&@m.x1.xmla.msky130_fd_pr__pfet_01v8[gm]"
echo "MLa vds = $&@m.x1.xmla.msky130_fd_pr__pfet_01v8[vds]"
echo "MLa vdsat = $&@m.x1.xmla.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MLa vgs = $&@m.x1.xmla.msky130_fd_pr__pfet_01v8[vgs]"
echo "MLa vth = $&@m.x1.xmla.msky130_fd_pr__pfet_01v8[vth]"
echo "MLb id = $&@m.x1.xmlb.msky130_fd_pr__pfet_01v8[id]"
echo "MLb gm = $&@m.x1.xmlb.msky130_fd_pr__pfet_01v8[gm]"
echo "MLb vds = $&@m.x1.xmlb.msky130_fd_pr__pfet_01v8[vds]"
echo "MLb vdsat = $&@m.x1.xmlb.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MLb vgs = $&@m.x1.xmlb.msky130_fd_pr__pfet_01v8[vgs]"
echo "MLb vth = $&@m.x1.xmlb.msky130_fd_pr__pfet_01v8[vth]"
echo "M3 id = $&@m.x1.xm3.msky130_fd_pr__nfet_01v8[id]"
echo "M3 gm = $&@m.x1.xm3.msky130_fd_pr__nfet_01v8[gm]"
echo "M3 vds = $&@m.x1.xm3.msky130_fd_pr__nfet_01v8[vds]"
echo "M3 vdsat = $&@m.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat]"
echo "M3 vgs = $&@m.x1.xm3.msky130_fd_pr__nfet_01v8[vgs]"
echo "M3 vth = $&@m.x1.xm3.msky130_fd_pr__nfet_01v8[vth]"
echo "M4 id = $&@m.x1.xm4.msky130_fd_pr__nfet_01v8[id]"
echo "M4 gm = $&@m.x1.xm4.msky130_fd_pr__nfet_01v8[gm]"
echo "M4 vds = $&@m.x1.xm4.msky130_fd_pr__nfet_01v8[vds]"
echo "M4 vdsat = $&@m.x1.xm4.msky130_fd_pr__nfet_01v8[vdsat]"
echo "M4 vgs = $&@m.x1.xm4.msky130_fd_pr__nfet_01v8[vgs]"
echo "M4 vth = $&@m.x1.xm4.msky130_fd_pr__nfet_01v8[vth]"
echo "M5 id = $&@m.x1.xm5.msky130_fd_pr__nfet_01v8[id]"
echo "M5 gm = $&@m.x1.xm5.msky130_fd_pr__nfet_01v8[gm]"
echo "M5 vds = $&@m.x1.xm5.msky130_fd_pr__nfet_01v8[vds]"
echo "M5 vdsat = $&@m.x1.xm5.msky130_fd_pr__nfet_01v8[vdsat]"
echo "M5 vgs = $&@m.x1.xm5.msky130_fd_pr__nfet_01v8[vgs]"
echo "M5 vth = $&@m.x1.xm5.msky130_fd_pr__nfet_01v8[vth]"
echo "M6 id = $&@m.x1.xm6.msky130_fd_pr__pfet_01v8[id]"
echo "M6 gm = $&@m.x1.xm6.msky130_fd_pr__pfet_01v8[gm]"
echo "M6 vds = $&@m.x1.xm6.msky130_fd_pr__pfet_01v8[vds]"
echo "M6 vdsat = $&@m.x1.xm6.msky130_fd_pr__pfet_01v8[vdsat]"
echo "M6 vgs = $&@m.x1.xm6.msky130_fd_pr__pfet_01v8[vgs]"
echo "M6 vth = $&@m.x1.xm6.msky130_fd_pr__pfet_01v8[vth]"
echo "M7 id = $&@m.x1.xm7.msky130_fd_pr__pfet_01v8[id]"
echo "M7 gm = $&@m.x1.xm7.msky130_fd_pr__pfet_01v8[gm]"
echo "M7 vds = $&@m.x1.xm7.msky130_fd_pr__pfet_01v8[vds]"
echo "M7 vdsat = $&@m.x1.xm7.msky130_fd_pr__pfet_01v8[vdsat]"
echo "M7 vgs = $&@m.x1.xm7.msky130_fd_pr__pfet_01v8[vgs]"
echo "M7 vth = $&@m.x1.xm7.msky130_fd_pr__pfet_01v8[vth]"
echo "MBG id = $&@m.x1.xmbg.msky130_fd_pr__nfet_01v8[id]"
echo "MBG gm = $&@m.x1.xmbg.msky130_fd_pr__nfet_01v8[gm]"
echo "MBG vds = $&@m.x1.xmbg.msky130_fd_pr__nfet_01v8[vds]"
echo "MBG vdsat = $&@m.x1.xmbg.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MBG vgs = $&@m.x1.xmbg.msky130_fd_pr__nfet_01v8[vgs]"
echo "MBG vth = $&@m.x1.xmbg.msky130_fd_pr__nfet_01v8[vth]"
echo "M12 id = $&@m.x1.xm12.msky130_fd_pr__nfet_01v8[id]"
echo "M12 gm = $&@m.x1.xm12.msky130_fd_pr__nfet_01v8[gm]"
echo "M12 vds = $&@m.x1.xm12.msky130_fd_pr__nfet_01v8[vds]"
echo "M12 vdsat = $&@m.x1.xm12.msky130_fd_pr__nfet_01v8[vdsat]"
echo "M12 vgs = $&@m.x1.xm12.msky130_fd_pr__nfet_01v8[vgs]"
echo "M12 vth = $&@m.x1.xm12.msky130_fd_pr__nfet_01v8[vth]"
echo "MCB1 id = $&@m.x1.xmcb1.msky130_fd_pr__pfet_01v8[id]"
echo "MCB1 gm = $&@m.x1.xmcb1.msky130_fd_pr__pfet_01v8[gm]"
echo "MCB1 vds = $&@m.x1.xmcb1.msky130_fd_pr__pfet_01v8[vds]"
echo "MCB1 vdsat = $&@m.x1.xmcb1.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MCB1 vgs = $&@m.x1.xmcb1.msky130_fd_pr__pfet_01v8[vgs]"
echo "MCB1 vth = $&@m.x1.xmcb1.msky130_fd_pr__pfet_01v8[vth]"
echo "MCB2 id = $&@m.x1.xmcb2.msky130_fd_pr__nfet_01v8[id]"
echo "MCB2 gm = $&@m.x1.xmcb2.msky130_fd_pr__nfet_01v8[gm]"
echo "MCB2 vds = $&@m.x1.xmcb2.msky130_fd_pr__nfet_01v8[vds]"
echo "MCB2 vdsat = $&@m.x1.xmcb2.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MCB2 vgs = $&@m.x1.xmcb2.msky130_fd_pr__nfet_01v8[vgs]"
echo "MCB2 vth = $&@m.x1.xmcb2.msky130_fd_pr__nfet_01v8[vth]"
echo "MCN id = $&@m.x1.xmcn.msky130_fd_pr__nfet_01v8[id]"
echo "MCN gm = $&@m.x1.xmcn.msky130_fd_pr__nfet_01v8[gm]"
echo "MCN vds = $&@m.x1.xmcn.msky130_fd_pr__nfet_01v8[vds]"
echo "MCN vdsat = $&@m.x1.xmcn.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MCN vgs = $&@m.x1.xmcn.msky130_fd_pr__nfet_01v8[vgs]"
echo "MCN vth = $&@m.x1.xmcn.msky130_fd_pr__nfet_01v8[vth]"
echo "MSN id = $&@m.x1.xmsn.msky130_fd_pr__nfet_01v8[id]"
echo "MSN gm = $&@m.x1.xmsn.msky130_fd_pr__nfet_01v8[gm]"
echo "MSN vds = $&@m.x1.xmsn.msky130_fd_pr__nfet_01v8[vds]"
echo "MSN vdsat = $&@m.x1.xmsn.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MSN vgs = $&@m.x1.xmsn.msky130_fd_pr__nfet_01v8[vgs]"
echo "MSN vth = $&@m.x1.xmsn.msky130_fd_pr__nfet_01v8[vth]"
echo "MPS id = $&@m.x1.xmps.msky130_fd_pr__pfet_01v8[id]"
echo "MPS gm = $&@m.x1.xmps.msky130_fd_pr__pfet_01v8[gm]"
echo "MPS vds = $&@m.x1.xmps.msky130_fd_pr__pfet_01v8[vds]"
echo "MPS vdsat = $&@m.x1.xmps.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MPS vgs = $&@m.x1.xmps.msky130_fd_pr__pfet_01v8[vgs]"
echo "MPS vth = $&@m.x1.xmps.msky130_fd_pr__pfet_01v8[vth]"
echo "MP id = $&@m.x1.xmp.msky130_fd_pr__pfet_01v8[id]"
echo "MP gm = $&@m.x1.xmp.msky130_fd_pr__pfet_01v8[gm]"
echo "MP vds = $&@m.x1.xmp.msky130_fd_pr__pfet_01v8[vds]"
echo "MP vdsat = $&@m.x1.xmp.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MP vgs = $&@m.x1.xmp.msky130_fd_pr__pfet_01v8[vgs]"
echo "MP vth = $&@m.x1.xmp.msky130_fd_pr__pfet_01v8[vth]"
alter ILOAD dc = 10m
op
echo "load 10m"
echo "vout = $&v(vout)"
echo "MRN1 id = $&@m.x1.xmrn1.msky130_fd_pr__nfet_01v8[id]"
echo "MRN1 gm = $&@m.x1.xmrn1.msky130_fd_pr__nfet_01v8[gm]"
echo "MRN1 vds = $&@m.x1.xmrn1.msky130_fd_pr__nfet_01v8[vds]"
echo "MRN1 vdsat = $&@m.x1.xmrn1.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MRN1 vgs = $&@m.x1.xmrn1.msky130_fd_pr__nfet_01v8[vgs]"
echo "MRN1 vth = $&@m.x1.xmrn1.msky130_fd_pr__nfet_01v8[vth]"
echo "MRN2 id = $&@m.x1.xmrn2.msky130_fd_pr__nfet_01v8[id]"
echo "MRN2 gm = $&@m.x1.xmrn2.msky130_fd_pr__nfet_01v8[gm]"
echo "MRN2 vds = $&@m.x1.xmrn2.msky130_fd_pr__nfet_01v8[vds]"
echo "MRN2 vdsat = $&@m.x1.xmrn2.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MRN2 vgs = $&@m.x1.xmrn2.msky130_fd_pr__nfet_01v8[vgs]"
echo "MRN2 vth = $&@m.x1.xmrn2.msky130_fd_pr__nfet_01v8[vth]"
echo "MRP1 id = $&@m.x1.xmrp1.msky130_fd_pr__pfet_01v8[id]"
echo "MRP1 gm = $&@m.x1.xmrp1.msky130_fd_pr__pfet_01v8[gm]"
echo "MRP1 vds = $&@m.x1.xmrp1.msky130_fd_pr__pfet_01v8[vds]"
echo "MRP1 vdsat = $&@m.x1.xmrp1.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MRP1 vgs = $&@m.x1.xmrp1.msky130_fd_pr__pfet_01v8[vgs]"
echo "MRP1 vth = $&@m.x1.xmrp1.msky130_fd_pr__pfet_01v8[vth]"
echo "MRP2 id = $&@m.x1.xmrp2.msky130_fd_pr__pfet_01v8[id]"
echo "MRP2 gm = $&@m.x1.xmrp2.msky130_fd_pr__pfet_01v8[gm]"
echo "MRP2 vds = $&@m.x1.xmrp2.msky130_fd_pr__pfet_01v8[vds]"
echo "MRP2 vdsat = $&@m.x1.xmrp2.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MRP2 vgs = $&@m.x1.xmrp2.msky130_fd_pr__pfet_01v8[vgs]"
echo "MRP2 vth = $&@m.x1.xmrp2.msky130_fd_pr__pfet_01v8[vth]"
echo "MS1 id = $&@m.x1.xms1.msky130_fd_pr__nfet_01v8[id]"
echo "MS1 gm = $&@m.x1.xms1.msky130_fd_pr__nfet_01v8[gm]"
echo "MS1 vds = $&@m.x1.xms1.msky130_fd_pr__nfet_01v8[vds]"
echo "MS1 vdsat = $&@m.x1.xms1.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MS1 vgs = $&@m.x1.xms1.msky130_fd_pr__nfet_01v8[vgs]"
echo "MS1 vth = $&@m.x1.xms1.msky130_fd_pr__nfet_01v8[vth]"
echo "MS2 id = $&@m.x1.xms2.msky130_fd_pr__pfet_01v8[id]"
echo "MS2 gm = $&@m.x1.xms2.msky130_fd_pr__pfet_01v8[gm]"
echo "MS2 vds = $&@m.x1.xms2.msky130_fd_pr__pfet_01v8[vds]"
echo "MS2 vdsat = $&@m.x1.xms2.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MS2 vgs = $&@m.x1.xms2.msky130_fd_pr__pfet_01v8[vgs]"
echo "MS2 vth = $&@m.x1.xms2.msky130_fd_pr__pfet_01v8[vth]"
echo "MS4 id = $&@m.x1.xms4.msky130_fd_pr__pfet_01v8[id]"
echo "MS4 gm = $&@m.x1.xms4.msky130_fd_pr__pfet_01v8[gm]"
echo "MS4 vds = $&@m.x1.xms4.msky130_fd_pr__pfet_01v8[vds]"
echo "MS4 vdsat = $&@m.x1.xms4.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MS4 vgs = $&@m.x1.xms4.msky130_fd_pr__pfet_01v8[vgs]"
echo "MS4 vth = $&@m.x1.xms4.msky130_fd_pr__pfet_01v8[vth]"
echo "MS3 id = $&@m.x1.xms3.msky130_fd_pr__nfet_01v8[id]"
echo "MS3 gm = $&@m.x1.xms3.msky130_fd_pr__nfet_01v8[gm]"
echo "MS3 vds = $&@m.x1.xms3.msky130_fd_pr__nfet_01v8[vds]"
echo "MS3 vdsat = $&@m.x1.xms3.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MS3 vgs = $&@m.x1.xms3.msky130_fd_pr__nfet_01v8[vgs]"
echo "MS3 vth = $&@m.x1.xms3.msky130_fd_pr__nfet_01v8[vth]"
echo "MBR id = $&@m.x1.xmbr.msky130_fd_pr__nfet_01v8[id]"
echo "MBR gm = $&@m.x1.xmbr.msky130_fd_pr__nfet_01v8[gm]"
echo "MBR vds = $&@m.x1.xmbr.msky130_fd_pr__nfet_01v8[vds]"
echo "MBR vdsat = $&@m.x1.xmbr.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MBR vgs = $&@m.x1.xmbr.msky130_fd_pr__nfet_01v8[vgs]"
echo "MBR vth = $&@m.x1.xmbr.msky130_fd_pr__nfet_01v8[vth]"
echo "M01 id = $&@m.x1.xm01.msky130_fd_pr__nfet_01v8[id]"
echo "M01 gm = $&@m.x1.xm01.msky130_fd_pr__nfet_01v8[gm]"
echo "M01 vds = $&@m.x1.xm01.msky130_fd_pr__nfet_01v8[vds]"
echo "M01 vdsat = $&@m.x1.xm01.msky130_fd_pr__nfet_01v8[vdsat]"
echo "M01 vgs = $&@m.x1.xm01.msky130_fd_pr__nfet_01v8[vgs]"
echo "M01 vth = $&@m.x1.xm01.msky130_fd_pr__nfet_01v8[vth]"
echo "M02 id = $&@m.x1.xm02.msky130_fd_pr__nfet_01v8[id]"
echo "M02 gm = $&@m.x1.xm02.msky130_fd_pr__nfet_01v8[gm]"
echo "M02 vds = $&@m.x1.xm02.msky130_fd_pr__nfet_01v8[vds]"
echo "M02 vdsat = $&@m.x1.xm02.msky130_fd_pr__nfet_01v8[vdsat]"
echo "M02 vgs = $&@m.x1.xm02.msky130_fd_pr__nfet_01v8[vgs]"
echo "M02 vth = $&@m.x1.xm02.msky130_fd_pr__nfet_01v8[vth]"
echo "M03 id = $&@m.x1.xm03.msky130_fd_pr__pfet_01v8[id]"
echo "M03 gm = $&@m.x1.xm03.msky130_fd_pr__pfet_01v8[gm]"
echo "M03 vds = $&@m.x1.xm03.msky130_fd_pr__pfet_01v8[vds]"
echo "M03 vdsat = $&@m.x1.xm03.msky130_fd_pr__pfet_01v8[vdsat]"
echo "M03 vgs = $&@m.x1.xm03.msky130_fd_pr__pfet_01v8[vgs]"
echo "M03 vth = $&@m.x1.xm03.msky130_fd_pr__pfet_01v8[vth]"
echo "M04 id = $&@m.x1.xm04.msky130_fd_pr__pfet_01v8[id]"
echo "M04 gm = $&@m.x1.xm04.msky130_fd_pr__pfet_01v8[gm]"
echo "M04 vds = $&@m.x1.xm04.msky130_fd_pr__pfet_01v8[vds]"
echo "M04 vdsat = $&@m.x1.xm04.msky130_fd_pr__pfet_01v8[vdsat]"
echo "M04 vgs = $&@m.x1.xm04.msky130_fd_pr__pfet_01v8[vgs]"
echo "M04 vth = $&@m.x1.xm04.msky130_fd_pr__pfet_01v8[vth]"
echo "MR id = $&@m.x1.xmr.msky130_fd_pr__pfet_01v8[id]"
echo "MR gm = $&@m.x1.xmr.msky130_fd_pr__pfet_01v8[gm]"
echo "MR vds = $&@m.x1.xmr.msky130_fd_pr__pfet_01v8[vds]"
echo "MR vdsat = $&@m.x1.xmr.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MR vgs = $&@m.x1.xmr.msky130_fd_pr__pfet_01v8[vgs]"
echo "MR vth = $&@m.x1.xmr.msky130_fd_pr__pfet_01v8[vth]"
echo "MBH id = $&@m.x1.xmbh.msky130_fd_pr__nfet_01v8[id]"
echo "MBH gm = $&@m.x1.xmbh.msky130_fd_pr__nfet_01v8[gm]"
echo "MBH vds = $&@m.x1.xmbh.msky130_fd_pr__nfet_01v8[vds]"
echo "MBH vdsat = $&@m.x1.xmbh.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MBH vgs = $&@m.x1.xmbh.msky130_fd_pr__nfet_01v8[vgs]"
echo "MBH vth = $&@m.x1.xmbh.msky130_fd_pr__nfet_01v8[vth]"
echo "MHa id = $&@m.x1.xmha.msky130_fd_pr__pfet_01v8[id]"
echo "MHa gm = $&@m.x1.xmha.msky130_fd_pr__pfet_01v8[gm]"
echo "MHa vds = $&@m.x1.xmha.msky130_fd_pr__pfet_01v8[vds]"
echo "MHa vdsat = $&@m.x1.xmha.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MHa vgs = $&@m.x1.xmha.msky130_fd_pr__pfet_01v8[vgs]"
echo "MHa vth = $&@m.x1.xmha.msky130_fd_pr__pfet_01v8[vth]"
echo "MHb id = $&@m.x1.xmhb.msky130_fd_pr__pfet_01v8[id]"
echo "MHb gm = $&@m.x1.xmhb.msky130_fd_pr__pfet_01v8[gm]"
echo "MHb vds = $&@m.x1.xmhb.msky130_fd_pr__pfet_01v8[vds]"
echo "MHb vdsat = $&@m.x1.xmhb.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MHb vgs = $&@m.x1.xmhb.msky130_fd_pr__pfet_01v8[vgs]"
echo "MHb vth = $&@m.x1.xmhb.msky130_fd_pr__pfet_01v8[vth]"
echo "MBL id = $&@m.x1.xmbl.msky130_fd_pr__nfet_01v8[id]"
echo "MBL gm = $&@m.x1.xmbl.msky130_fd_pr__nfet_01v8[gm]"
echo "MBL vds = $&@m.x1.xmbl.msky130_fd_pr__nfet_01v8[vds]"
echo "MBL vdsat = $&@m.x1.xmbl.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MBL vgs = $&@m.x1.xmbl.msky130_fd_pr__nfet_01v8[vgs]"
echo "MBL vth = $&@m.x1.xmbl.msky130_fd_pr__nfet_01v8[vth]"
echo "MLa id = $&@m.x1.xmla.msky130_fd_pr__pfet_01v8[id]"
echo "MLa gm = $&@m.x1.xmla.msky130_fd_pr__pfet_01v8[gm]"
echo "MLa vds = $&@m.x1.xmla.msky130_fd_pr__pfet_01v8[vds]"
echo "MLa vdsat = $&@m.x1.xmla.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MLa vgs = $&@m.x1.xmla.msky130_fd_pr__pfet_01v8[vgs]"
echo "MLa vth = $&@m.x1.xmla.msky130_fd_pr__pfet_01v8[vth]"
echo "MLb id = $&@m.x1.xmlb.msky130_fd_pr__pfet_01v8[id]"
echo "MLb gm = $&@m.x1.xmlb.msky130_fd_pr__pfet_01v8[gm]"
echo "MLb vds = $&@m.x1.xmlb.msky130_fd_pr__pfet_01v8[vds]"
echo "MLb vdsat = $&@m.x1.xmlb.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MLb vgs = $&@m.x1.xmlb.msky130_fd_pr__pfet_01v8[vgs]"
echo "MLb vth = $&@m.x1.xmlb.msky130_fd_pr__pfet_01v8[vth]"
echo "M3 id = $&@m.x1.xm3.msky130_fd_pr__nfet_01v8[id]"
echo "M3 gm = $&@m.x1.xm3.msky130_fd_pr__nfet_01v8[gm]"
echo "M3 vds = $&@m.x1.xm3.msky130_fd_pr__nfet_01v8[vds]"
echo "M3 vdsat = $&@m.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat]"
echo "M3 vgs = $&@m.x1.xm3.msky130_fd_pr__nfet_01v8[vgs]"
echo "M3 vth = $&@m.x1.xm3.msky130_fd_pr__nfet_01v8[vth]"
echo "M4 id = $&@m.x1.xm4.msky130_fd_pr__nfet_01v8[id]"
echo "M4 gm = $&@m.x1.xm4.msky130_fd_pr__nfet_01v8[gm]"
echo "M4 vds = $&@m.x1.xm4.msky130_fd_pr__nfet_01v8[vds]"
echo "M4 vdsat = $&@m.x1.xm4.msky130_fd_pr__nfet_01v8[vdsat]"
echo "M4 vgs = $&@m.x1.xm4.msky130_fd_pr__nfet_01v8[vgs]"
echo "M4 vth = $&@m.x1.xm4.msky130_fd_pr__nfet_01v8[vth]"
echo "M5 id = $&@m.x1.xm5.msky130_fd_pr__nfet_01v8[id]"
echo "M5 gm = $&@m.x1.xm5.msky130_fd_pr__nfet_01v8[gm]"
echo "M5 vds = $&@m.x1.xm5.msky130_fd_pr__nfet_01v8[vds]"
echo "M5 vdsat = $&@m.x1.xm5.msky130_fd_pr__nfet_01v8[vdsat]"
echo "M5 vgs = $&@m.x1.xm5.msky130_fd_pr__nfet_01v8[vgs]"
echo "M5 vth = $&@m.x1.xm5.msky130_fd_pr__nfet_01v8[vth]"
echo "M6 id = $&@m.x1.xm6.msky130_fd_pr__pfet_01v8[id]"
echo "M6 gm = $&@m.x1.xm6.msky130_fd_pr__pfet_01v8[gm]"
echo "M6 vds = $&@m.x1.xm6.msky130_fd_pr__pfet_01v8[vds]"
echo "M6 vdsat = $&@m.x1.xm6.msky130_fd_pr__pfet_01v8[vdsat]"
echo "M6 vgs = $&@m.x1.xm6.msky130_fd_pr__pfet_01v8[vgs]"
echo "M6 vth = $&@m.x1.xm6.msky130_fd_pr__pfet_01v8[vth]"
echo "M7 id = $&@m.x1.xm7.msky130_fd_pr__pfet_01v8[id]"
echo "M7 gm = $&@m.x1.xm7.msky130_fd_pr__pfet_01v8[gm]"
echo "M7 vds = $&@m.x1.xm7.msky130_fd_pr__pfet_01v8[vds]"
echo "M7 vdsat = $&@m.x1.xm7.msky130_fd_pr__pfet_01v8[vdsat]"
echo "M7 vgs = $&@m.x1.xm7.msky130_fd_pr__pfet_01v8[vgs]"
echo "M7 vth = $&@m.x1.xm7.msky130_fd_pr__pfet_01v8[vth]"
echo "MBG id = $&@m.x1.xmbg.msky130_fd_pr__nfet_01v8[id]"
echo "MBG gm = $&@m.x1.xmbg.msky130_fd_pr__nfet_01v8[gm]"
echo "MBG vds = $&@m.x1.xmbg.msky130_fd_pr__nfet_01v8[vds]"
echo "MBG vdsat = $&@m.x1.xmbg.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MBG vgs = $&@m.x1.xmbg.msky130_fd_pr__nfet_01v8[vgs]"
echo "MBG vth = $&@m.x1.xmbg.msky130_fd_pr__nfet_01v8[vth]"
echo "M12 id = $&@m.x1.xm12.msky130_fd_pr__nfet_01v8[id]"
echo "M12 gm = $&@m.x1.xm12.msky130_fd_pr__nfet_01v8[gm]"
echo "M12 vds = $&@m.x1.xm12.msky130_fd_pr__nfet_01v8[vds]"
echo "M12 vdsat = $&@m.x1.xm12.msky130_fd_pr__nfet_01v8[vdsat]"
echo "M12 vgs = $&@m.x1.xm12.msky130_fd_pr__nfet_01v8[vgs]"
echo "M12 vth = $&@m.x1.xm12.msky130_fd_pr__nfet_01v8[vth]"
echo "MCB1 id = $&@m.x1.xmcb1.msky130_fd_pr__pfet_01v8[id]"
echo "MCB1 gm = $&@m.x1.xmcb1.msky130_fd_pr__pfet_01v8[gm]"
echo "MCB1 vds = $&@m.x1.xmcb1.msky130_fd_pr__pfet_01v8[vds]"
echo "MCB1 vdsat = $&@m.x1.xmcb1.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MCB1 vgs = $&@m.x1.xmcb1.msky130_fd_pr__pfet_01v8[vgs]"
echo "MCB1 vth = $&@m.x1.xmcb1.msky130_fd_pr__pfet_01v8[vth]"
echo "MCB2 id = $&@m.x1.xmcb2.msky130_fd_pr__nfet_01v8[id]"
echo "MCB2 gm = $&@m.x1.xmcb2.msky130_fd_pr__nfet_01v8[gm]"
echo "MCB2 vds = $&@m.x1.xmcb2.msky130_fd_pr__nfet_01v8[vds]"
echo "MCB2 vdsat = $&@m.x1.xmcb2.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MCB2 vgs = $&@m.x1.xmcb2.msky130_fd_pr__nfet_01v8[vgs]"
echo "MCB2 vth = $&@m.x1.xmcb2.msky130_fd_pr__nfet_01v8[vth]"
echo "MCN id = $&@m.x1.xmcn.msky130_fd_pr__nfet_01v8[id]"
echo "MCN gm = $&@m.x1.xmcn.msky130_fd_pr__nfet_01v8[gm]"
echo "MCN vds = $&@m.x1.xmcn.msky130_fd_pr__nfet_01v8[vds]"
echo "MCN vdsat = $&@m.x1.xmcn.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MCN vgs = $&@m.x1.xmcn.msky130_fd_pr__nfet_01v8[vgs]"
echo "MCN vth = $&@m.x1.xmcn.msky130_fd_pr__nfet_01v8[vth]"
echo "MSN id = $&@m.x1.xmsn.msky130_fd_pr__nfet_01v8[id]"
echo "MSN gm = $&@m.x1.xmsn.msky130_fd_pr__nfet_01v8[gm]"
echo "MSN vds = $&@m.x1.xmsn.msky130_fd_pr__nfet_01v8[vds]"
echo "MSN vdsat = $&@m.x1.xmsn.msky130_fd_pr__nfet_01v8[vdsat]"
echo "MSN vgs = $&@m.x1.xmsn.msky130_fd_pr__nfet_01v8[vgs]"
echo "MSN vth = $&@m.x1.xmsn.msky130_fd_pr__nfet_01v8[vth]"
echo "MPS id = $&@m.x1.xmps.msky130_fd_pr__pfet_01v8[id]"
echo "MPS gm = $&@m.x1.xmps.msky130_fd_pr__pfet_01v8[gm]"
echo "MPS vds = $&@m.x1.xmps.msky130_fd_pr__pfet_01v8[vds]"
echo "MPS vdsat = $&@m.x1.xmps.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MPS vgs = $&@m.x1.xmps.msky130_fd_pr__pfet_01v8[vgs]"
echo "MPS vth = $&@m.x1.xmps.msky130_fd_pr__pfet_01v8[vth]"
echo "MP id = $&@m.x1.xmp.msky130_fd_pr__pfet_01v8[id]"
echo "MP gm = $&@m.x1.xmp.msky130_fd_pr__pfet_01v8[gm]"
echo "MP vds = $&@m.x1.xmp.msky130_fd_pr__pfet_01v8[vds]"
echo "MP vdsat = $&@m.x1.xmp.msky130_fd_pr__pfet_01v8[vdsat]"
echo "MP vgs = $&@m.x1.xmp.msky130_fd_pr__pfet_01v8[vgs]"
echo "MP vth = $&@m.x1.xmp.msky130_fd_pr__pfet_01v8[vth]"
quit
.endc
.end
