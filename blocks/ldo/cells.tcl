# LDO layout cells

# Instances of ldo.sch that each cell holds
set cells {
    ldo_pass {MP}
    ldo_cgpair {MHa MHb MLa MLb}
    ldo_mirrors {MRN1 MRN2 MBR MBH MBL MBG MS3 MSN M3 M4 M12 MRP1 MRP2 MCB1 MPS}
    ldo_core {M01 M02 M03 M04 MR M5 M6 M7 MS1 MS2 MS4 MCB2 MCN}
    ldo_caps {CM CB CR CF CD CBC CCN CD2}
    ldo_res {RREF RD}
}
