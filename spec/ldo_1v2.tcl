# LDO design choices, 1.2 V output

block ldo

# Bias
choose unit_current 165n
choose reference_ratio 8

# Pass device
choose pass_margin 0.12
choose pass_finger 5
choose pass_rows 4

# Compensation and damping
choose cm 2.07p
choose cd 2p
choose rd_length 9
choose cf 0.524p
choose buffer_cc 2.07p
choose buffer_cr 6.09p
choose gm3_fraction 0.12

# Slew-enhancement branch: idle current in unit currents, share sourced from VIN
choose branch_idle 15
# Return one unit current of the fifteen through MPS, so that the idle pull-down costs no more IQ than it must
choose branch_return 0.0667
choose ccn 3.6p
choose cd2 0.5p
choose cbc 0.5p

# Output
choose vref 1.2

# Current reference, in units of the unit current
set nbias {-type nfet -L 2 -gmid 22.4}
device MRN1 {*}$nbias -current 1
device MRN2 -type nfet -L 2 -mirror MRN1 -ratio 8 -current 1
# Hold MRP2 and its copies at L = 2 um, because their Vt mismatch set most of the undershoot's spread
device MRP2 -type pfet -L 2 -gmid 17.4 -current 1
device MRP1 -type pfet -L 2 -mirror MRP2 -ratio 1
device MS1 -type nfet -L 1 -width 0.42
device MS2 -type pfet -L 20 -width 0.42
device MS4 -type pfet -L 20 -width 0.42
device MS3 -type nfet -L 2 -mirror MRN1 -ratio 1

# VREF buffer
device MBR -type nfet -L 2 -mirror MRN1 -ratio 1
device M01 -type nfet -L 10 -gmid 13 -current 0.5
device M02 -type nfet -L 10 -mirror M01 -ratio 1
device M03 -type pfet -L 0.25 -gmid 20.4 -current 0.5 -nf 6
device M04 -type pfet -L 0.25 -mirror M03 -ratio 1
device MR -type pfet -L 0.25 -mirror M03 -ratio 4

# Common-gate cells
device MBH -type nfet -L 2 -mirror MRN1 -ratio 1
device MBL -type nfet -L 2 -mirror MRN1 -ratio 1
device MHa -type pfet -L 0.5 -gmid 18.4 -current 1
device MHb -type pfet -L 0.5 -mirror MHa -ratio 1
device MLa -type pfet -L 0.5 -mirror MHa -ratio 1
device MLb -type pfet -L 0.5 -mirror MHa -ratio 1

# First-stage mirror and second stage
device M3 -type nfet -L 1 -gmid 22.8 -current 1
device M4 -type nfet -L 1 -mirror M3 -ratio 1
device M5 -type nfet -L 1 -gmid 20.3
device M6 -type pfet -L 0.25 -gmid 16.1
device M7 -type pfet -L 0.25 -mirror M6 -ratio 5

# Gate sinks; M12 follows gm3_fraction
device MBG -type nfet -L 2 -mirror MRN1 -ratio 1
device M12 -type nfet -L 1 -mirror M3

# Slew-enhancement branch; MSN, MPS and MCN follow branch_idle and branch_return
device MCB1 -type pfet -L 2 -mirror MRP2 -ratio 1
device MCB2 -type nfet -L 4 -width 0.42
device MSN -type nfet -L 2 -mirror MRN1
device MPS -type pfet -L 2 -mirror MRP2
device MCN -type nfet -L 0.5 -gmid 23.2 -nf 10

# Pass device
device MP -type pfet -L 0.15
