# LDO topology study

The topology of `doc/ldo_topology.md` was found in a transistor-level study run outside the project, before the schematic was drawn. The regulator was a hand-written SPICE subcircuit with the same devices and nets as the schematic, and close to the sizes that `cumsize size ldo` now writes (pass device 640 um against the sizer's 600 um). Each run used ngspice 45 with the kit's combined models, the resistor and capacitor corners of the limits built from the kit's own parameter files, the compatibility mode and one thread. VREF, VIN, the load sink and the load capacitor were ideal. The decks and their scripts are not committed, because they drive ngspice from Python, which the project keeps to CACE and KLayout. The benches of the project replace them in the next step.

## Figures of the last netlist

Every figure below was printed by that study's last run. The loop figures are the least over 50 uA, 1 mA and 10 mA with 10 pF and 100 pF, and the ring ratio the greatest.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|
| VOUT error (%) | 0.036 | 0.029 | 0.007 | 0.087 | 0.046 | 0.018 | 0.056 |
| IQ at 50 uA (uA) | 3.11 | 3.67 | 1.88 | 5.56 | 2.91 | 3.87 | 2.84 |
| Dropout (mV) | 107.4 | 107.2 | 141.8 | 86.3 | 107.0 | 104.4 | 105.7 |
| Load regulation (uV/mA) | 12.96 | 17.09 | 11.76 | 19.90 | 11.56 | 18.49 | 10.85 |
| Least phase margin (deg) | 91.2 | 83.4 | 90.9 | 50.3 | 91.6 | 66.0 | 98.2 |
| Least gain margin (dB) | 8.7 | 9.9 | 12.5 | 8.2 | 11.9 | 12.0 | 7.7 |
| Greatest ring ratio | 0.001 | 0.001 | 0.002 | 0.000 | 0.000 | 0.000 | 0.001 |
| Undershoot at 10 pF / 100 pF (mV) | 343 / 290 | 407 / 336 | 307 / 264 | 365 / 310 | 268 / 232 | 399 / 335 | 277 / 235 |
| Overshoot at 10 pF / 100 pF (mV) | 173 / 133 | 185 / 165 | 158 / 130 | 187 / 137 | 136 / 106 | 181 / 158 | 141 / 110 |
| Peak pull-down / pull-up into VG at 10 pF (uA) | 42.2 / 22.8 | 50.4 / 22.0 | 41.4 / 18.7 | 45.8 / 29.2 | 33.0 / 20.5 | 48.4 / 24.0 | 38.2 / 19.8 |
| Start-up settling, 24 kohm load (us) | 17.0 | 15.1 | 27.2 | 17.6 | 16.5 | 13.1 | 17.6 |

At ss_cold the same netlist gave 149.5 mV of dropout with a 600 um pass device and 247.7 mV at 320 um. The undershoot misses its row at every corner, and the peak pull-down at ss_cold with 100 pF was 22.1 uA against the 40 uA of DR1. The peaks are read over the whole step, where the undershoot passes 100 mV.

## Forms that failed

| Form | What the runs showed |
|---|---|
| CM through a common-gate source (current buffer into node X, current into the M3 diode) | Tian loop gain with 81 deg to 137 deg of phase margin, while the closed loop oscillated at about 1.3 MHz between 1.19 V and VIN at 50 uA. The inner loop VOUT, CM, X, N3, VO1, VG stays closed under the Tian break (third review, R8). |
| Plain Miller CM into VO1 without damping | The VG and VOUT pair rang at light load (third review, R4). The series RD and CD from VG to VIN damps it. |
| VREF buffer with L = 0.15 um pMOS | VR 7 mV low at ss_cold (input pair in triode) and 30 mV high at ff_hot. L = 0.25 um and a long nMOS pair (0.42 um by 10 um) fixed both, and CB across MR stopped a ring near 1.3 MHz. |
| Start-up gated from VBP | It relied on leakage and the reference did not start at ss_cold. Gates on VBN start it at every corner. |
| RD on the VG side of CD | The node between them floated at DC, and a `.dc` dropout sweep converged on a false state with VOUT near 0 V. RD on the VIN side removed it. |
| M12 at six times M3 | About 30% more pull-down, but the gain margin fell to 2 dB to 5 dB at 1 mA and 10 mA. |
| A class-B pull-down booster on VG | It fired about 150 ns late and set up a limit cycle between 1.09 V and 1.32 V after the 10 mA to 50 uA step at 100 pF. |

CF, 0.52 pF from SNS to VGL, was added last, so that VGL follows SNS at once and MLb's current surges with the undershoot. It raised the peak pull-down at ss_cold with 10 pF from 23 uA to 41 uA.

## Not run

PSR, line regulation, the line step, Monte Carlo, the crossings of the corners, the prediction check and any layout or extraction.
