# LDO undershoot: attempts and verdict

The undershoot row of `signoff/ldo.limits.toml` asks that a load step from 50 uA to 10 mA in 200 ns leave VOUT at most 200 mV low, with 10 pF and with 100 pF. With M12 as the only large-signal pull-down into VG it missed at every corner, and three attempts on that topology failed to close it. A fourth attempt, the slew-enhancement branch on VG, closed it. This page records all four.

## Why it is hard

The load ramps at 50 mA/us. With the pass device still at 50 uA, the charge deficit grows as 0.025·t² pC (t in ns), so at 10 pF the output is 200 mV low 8.9 ns into the ramp, and at 100 pF after 28 ns. Holding the row therefore needs the pass current to pick up most of the load within a few nanoseconds. The loop crosses unity at 0.2 MHz to 1 MHz, so only a large-signal path can act that fast, and in this regulator that path is M12, which mirrors the GmL current. It rises by e per 50 mV to 65 mV of undershoot from an idle of one unit current (0.16 uA at tt), so it reaches tens of microamps only past 200 mV. Its idle current is gm3 divided by gm/ID, and gm3 is capped well inside the window gm1/(gmp·R2) < gm3 < gm2/2 by the gain margin: three times M3 already leaves 3.7 dB at tt, 1 mA, 10 pF (attempt 1, A6). A class-A drive of 40 uA (DR1) would need about eight times the whole IQ budget that is left at ff_hot.

## Attempts

| Attempt | What changed | Worst undershoot, 10 pF / 100 pF (mV) | Kept | Record |
|---|---|---|---|---|
| Starting point | spec as first sized | 412 / 344 (ss_hot) | - | `attempts_spec.md` |
| 1 | spec only: eight variants of gm3, the damping network, the first-stage mirror length, the pass width and the GmL gm/ID; A3 met every other row at the seven corners | 365 / 302 (ss_hot, A3) | A3 with M3, M4 and M12 back at L = 1 um: 387 / 310 | `attempts_spec.md`, and below |
| 2 | topology: a class-B pull-down booster into VG with no quiescent gm, in three forms and ten sizings, on the starting spec | 384 / 331 (ff_hot, best form) | no | `attempts_booster.md` |
| 3 | topology: the damping network CD and RD returned to VOUT instead of VIN, on the starting spec and then with A3's mirror lengths and pass width and gm3 at 0.3 gm2 | 343 / 274 (ss_hot), then 291 / 232 (ss_hot) | no | below |
| 4 | topology: a capacitively coupled common-gate pull-down on VG (MCN through CCN from SNS), damped by the lead capacitor CD2, with the pass device at 540 um and gm3 at 0.13 gm2 | 182.4 / 177.4 (sf_hot) | yes | below |

### Attempt 3: damping returned to VOUT

With RD's far end on VOUT instead of VIN, the series CD and RD couple a fast fall of VOUT straight onto VG, which turns MP on harder during the edge, and VG no longer charges CD through RD from VIN. On the starting spec, `signoff run signoff/ldo.toml --only spec` read 183 mV to 343 mV of undershoot, the overshoot at ff_hot fell from 203.3 mV to 192.2 mV, and the least phase and gain margins rose from 52.5 deg and 13.9 dB to 70.9 deg and 18.5 dB. With M3, M4 and M12 at L = 0.5 um, a 500 um pass device and gm3 at 0.3 gm2, the same run read 160 mV to 291 mV (9 of 14 cases above 200 mV), with at least 75 deg and 13 dB.

The form was not kept, because the benches could not be made to converge reliably. RD then ties a node that has no other DC path to VOUT or VG, and during ngspice's dynamic gmin stepping the voltage term of the res_xhigh_po model overflows ("out of range for ^" in the resistor's body source). Sign-off voids every run that prints an ngspice error, and here that included dc mismatch samples, the loop at ff_hot with 10 mA and the dropout sweep. With gmin stepping switched off, the dropout sweep at ss_cold left its branch and read 246 mV instead of the 165.9 mV that the stepped sweep finds. Swapping RD and CD did not help. A damping path to VOUT that converges is still the most promising direction, for example with a resistor that the kit models without the voltage term, or as a MOS device.

### The committed spec

A3 shortened M3, M4 and M12 to L = 0.5 um. The crossings run (`runs/ldo/crossings.md`) then read 3.6 dB of gain margin at sf, 125 C, 1.8 V and 4.6 dB at fs, 125 C, 1.8 V, both at 1 mA with 10 pF, against 6 dB. CD at 4 pF instead of 2 pF left those figures unchanged, while the mirrors back at L = 1 um restored 6.2 dB and 7.5 dB there and 11.1 dB at tt. The committed spec is therefore A3 with the mirrors at L = 1 um: CD 2 pF, RD about 66 kohm, a 500 um pass device and gm3 at 0.2 gm2. `signoff run signoff/ldo.toml --only spec` on it reads 225 mV to 387 mV of undershoot (ss_hot, 10 pF) and meets every other binding row at the seven corners, with at least 90.5 deg and 8.7 dB of margin.

### Attempt 4: the slew-enhancement branch

The branch acts on a falling output at VG directly. CCN couples the fall of SNS onto SN, the source of MCN, whose gate VBC is held, so MCN's current rises exponentially within nanoseconds and pulls VG down, while at rest it idles at ten unit currents and CCN blocks DC. MPS returns half of that idle current into VG from VIN. Without damping the branch closes a local loop through VG and VOUT that read 10.7 deg at sf_hot_1v8, and the lead capacitor CD2 (0.3 pF from SNS to VG) restores the margins. `doc/ldo_topology.md` records the forms of damping that were tried without it.

`signoff sim signoff/ldo.toml loop loadstep dc iq dropout startup --schematic` on the commit that added the branch met every binding row at all eight corners of `signoff/ldo.toml`: undershoot at most 182.4 mV (sf_hot, 10 pF), overshoot at most 164.5 mV (ss_hot, 10 pF), least phase margin 61.6 deg (sf_hot_1v8, 1 mA, 100 pF), least gain margin 30.1 dB, IQ at most 7.19 uA (ff_hot), dropout at most 159.5 mV (ss_cold). The crossings run (`runs/ldo/crossings.md`) read at most 177.3 mV of undershoot.

## Verdict

The undershoot row is met with attempt 4 at every corner and both load capacitances on the schematic, worst 182.4 mV at sf_hot with 10 pF. Attempts 1 to 3, which kept M12 as the only large-signal pull-down, stayed 225 mV to 406 mV, and their record above is kept for the reasons that they failed.
