# LDO topology as drawn

The regulator in `blocks/ldo/xschem/ldo.sch` follows the plan's push-pull FVF structure with six changes, each made because the plan's form failed in transistor-level decks at the corners of the specification. This page describes the circuit as drawn. The sizes come from `cumsize size ldo` and are listed in `doc/ldo_sizing.md`.

## Signal path

| Group | Devices | Connection |
|---|---|---|
| Current reference | MRN1, MRN2, RREF, MRP1, MRP2 | beta multiplier on res_xhigh_po; MRN2 is eight fingers of MRN1 with RREF in its source; MRP1 and MRP2 (and their copies MCB1 and MPS) are drawn at L = 2 um, because at L = 0.5 um their Vt mismatch set most of the undershoot's spread (`runs/ldo/undershoot_mc.md`); unit current 165 nA at tt by the sizer and 137 nA in the iq bench (`runs/ldo/predictions.md`) |
| Start-up | MS1 to MS4 | MS2 and MS4 (pfet, L = 20 um, gates on VBN) pull ST high while the reference is off, MS1 then pulls VBP down; MS3 holds ST low once VBN rises |
| VREF buffer | MBR, M01, M02, M03, M04, MR, CB, CR | two-stage amplifier in unity gain: nMOS pair M01 (VREF) and M02 (VR), pMOS mirror M03 and M04, output pMOS MR from VIN to VR, CB from VRG to VR as its Miller capacitor, CR from VR to GND |
| GmH | MBH, MHa, MHb | MHa is a diode from VR to VGH with sink MBH; MHb has its source on SNS and its gate on VGH and sources iH into VO1 |
| GmL | MBL, MLa, MLb, CF | MLa is a diode from SNS to VGL with sink MBL; MLb has its source on VR and its gate on VGL and sources iL into the diode M3; CF (about 0.5 pF) from SNS to VGL makes VGL follow a fast step of SNS |
| First stage | M3, M4, CM | M4 mirrors iL out of VO1, so VO1 rises with VOUT through both iH and iL; CM is the Miller capacitor from VOUT to VO1 |
| Second stage | M5, M6, M7 | non-inverting: M5 (gate VO1) draws through the diode M6, and M7 sources five times that current into VG |
| Gate sinks | MBG, M12 | MBG is a bias sink of one unit current on VG; M12 mirrors iL from M3, so a falling VOUT pulls VG down through it (gm3) |
| Gate damping | CD, RD | series CD (about 2 pF) and RD (about 66 kohm) from VG to VIN, with RD on the VIN side |
| Slew branch | MCB1, MCB2, CBC, MCN, MSN, MPS, CCN, CD2 | MCN is a common-gate nMOS from VG to SN with its gate on VBC, which the diode MCB2 (L = 4 um) holds from one unit current of MCB1 behind CBC; MSN sinks fifteen unit currents from SN and MPS returns one of them into VG from VIN; CCN (about 3.6 pF) couples SNS onto SN and CD2 (about 0.5 pF) leads from SNS to VG |
| Pass device | MP | pfet_01v8, L = 0.15 um, in fingers of 5 um |

A fast fall of VOUT pulls SN down through CCN, which raises the VGS of MCN, and MCN then pulls VG down within nanoseconds, far faster than the loop. At DC CCN blocks, so the branch adds no transconductance to the loop, and gm3 stays that of M12. SN idles near 0.1 V, set by VBC less the VGS of MCN.

VOUT regulates to VR, which the buffer holds at VREF. The loop is broken for the loop-gain bench between VOUT and SNS. The CM loop, the buffer loop and the damping network stay closed under that break.

## Changes from the plan

1. **Gate damping.** With a plain Miller CM into a high-impedance VO1, the VG and VOUT pair had almost no damping at light load (third review, R4). A series RC from VG to VIN (CD about 2 pF, RD about 66 kohm) damps it. It is a second capacitor in the block, though not a Miller capacitor. The requirements ask for a single Miller capacitor, and CM remains the only one.
2. **Slew path.** The plan's branch M8 to M12 is reduced to M12, a mirror of the GmL current into VG, which supplies gm3, and the capacitively coupled branch of change 6. A separate pull-up branch is not drawn, because the pull-up through M5 to M7 grows with VO1, which CM couples to VOUT, and MCN gives up its idle current to VG when VOUT rises. A class-B pull-down booster was tried in the study and set up a limit cycle after the 10 mA to 50 uA step, so it was left out.
3. **VREF buffer.** M01 to M04 form a two-stage amplifier with an output device MR and two capacitors, CB across MR and CR on VR, because the common-gate cells make VR a high-impedance node at low frequency while the main loop holds VOUT to it.
4. **Start-up.** The reference carries a start-up (MS1 to MS4) that the plan did not list. Its running current, the drain current of MS4 in the iq bench's operating point at ff_hot and 50 uA, read 93 nA on the commit that added `runs/ldo/resistor_temperature.md` (a copy of that bench's deck with the current printed, run outside CI).
5. **Feed-forward into GmL.** CF from SNS to VGL lets the GmL current, and with it M12's pull-down, surge as soon as VOUT falls, where the diode MLa alone would let VGL follow only at the rate that MBL discharges it.

6. **Slew branch and lead capacitor.** The plan's branch M8 to M12 is replaced by the capacitively coupled pull-down MCN described above, because the undershoot row missed at every corner with M12 alone (`runs/ldo/attempts.md`). The branch closes a fast local loop from SNS through SN, VG and MP back to VOUT, in which VG and VOUT both integrate. CD2, a lead capacitor from SNS to VG, damps it. CD2 is a second capacitor from the output into a gain node beside CM, a departure from the single Miller capacitor of the requirements. It stays because no form without it held the margins and the undershoot together, as the table below shows.

| Damping of the local loop | Least phase margin (deg) | Worst undershoot (mV) |
|---|---|---|
| CD2, 0.3 pF from SNS to VG (drawn when the branch was added; 0.5 pF now) | 61.6 (sf_hot_1v8, 1 mA, 100 pF) | 182.4 (sf_hot, 10 pF) |
| none | 10.7 (sf_hot_1v8, 1 mA, 10 pF) | 184.1 (sf_hot, 10 pF) |
| about 20 kohm in series with CCN, no CD2 | -2.2 (sf_hot_1v8, 1 mA, 10 pF) | 455.7 (sf_hot_1v8, 10 pF) |
| about 100 kohm in series with CCN, no CD2 | -9.6 (sf_hot_1v8, 1 mA, 10 pF) | 484.8 (sf_hot_1v8, 10 pF) |
| RD cut to about 12 kohm, no CD2 | 44.0 (sf_hot_1v8, 1 mA, 10 pF) | 209.5 (sf_hot, 100 pF) |
| RD cut to about 6 kohm, no CD2 | 53.4 (sf_hot_1v8, 50 uA, 100 pF) | 245.0 (sf_hot, 100 pF) |

The figures come from `runs/ldo/damping_variants.tcl`, which edits the sized netlist and runs the loop and load-step benches with `signoff sim` on the schematic at sf_hot, sf_hot_1v8 and fs_cold, on the commit that added the branch. A resistor in series with CCN only lowers the branch's gain at high frequency, where VG and VOUT still integrate, and it starves the large-signal pull-down. A smaller RD makes VG resistive at the local loop's crossover but absorbs the branch's current during the step.

The compensation path through a common-gate source (current buffer into node X), which the plan's third review found feasible on the Bode plot, oscillated in closed loop at about 1.3 MHz, because the inner CM loop holds three integrating nodes against one differentiator (third review, R8). It was not kept. The runs behind these changes are summarised in `runs/ldo/topology_study.md`.
