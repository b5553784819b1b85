# LDO undershoot: attempts and verdict

Every binding row of `signoff/ldo.limits.toml` is met on the schematic at all seven corners except `undershoot`: 50 uA to 10 mA in 200 ns must leave VOUT at most 200 mV low, with 10 pF and with 100 pF. This page records what was tried, in three attempts, and why the row is held out of reach for this topology and its quiescent-current budget.

## Why it is hard

The load ramps at 50 mA/us. With the pass device still at 50 uA, the charge deficit grows as 0.025·t² pC (t in ns), so at 10 pF the output is 200 mV low 8.9 ns into the ramp, and at 100 pF after 28 ns. Holding the row therefore needs the pass current to pick up most of the load within a few nanoseconds. The loop crosses unity at 0.2 MHz to 1 MHz, so only a large-signal path can act that fast, and in this regulator that path is M12, which mirrors the GmL current. It rises by e per 50 mV to 65 mV of undershoot from an idle of one unit current (0.16 uA at tt), so it reaches tens of microamps only past 200 mV. Its idle current is gm3 divided by gm/ID, and gm3 is capped well inside the window gm1/(gmp·R2) < gm3 < gm2/2 by the gain margin: three times M3 already leaves 3.7 dB at tt, 1 mA, 10 pF (attempt 1, A6). A class-A drive of 40 uA (DR1) would need about eight times the whole IQ budget that is left at ff_hot.

## Attempts

| Attempt | What changed | Worst undershoot, 10 pF / 100 pF (mV) | Kept | Record |
|---|---|---|---|---|
| Starting point | spec as first sized | 412 / 344 (ss_hot) | - | `attempts_spec.md` |
| 1 | spec only: eight variants of gm3, the damping network, the first-stage mirror length, the pass width and the GmL gm/ID; A3 met every other row at the seven corners | 365 / 302 (ss_hot, A3) | A3 with M3, M4 and M12 back at L = 1 um: 387 / 310 | `attempts_spec.md`, and below |
| 2 | topology: a class-B pull-down booster into VG with no quiescent gm, in three forms and ten sizings, on the starting spec | 384 / 331 (ff_hot, best form) | no | `attempts_booster.md` |
| 3 | topology: the damping network CD and RD returned to VOUT instead of VIN, on the starting spec and then with A3's mirror lengths and pass width and gm3 at 0.3 gm2 | 343 / 274 (ss_hot), then 291 / 232 (ss_hot) | no | below |

### Attempt 3: damping returned to VOUT

With RD's far end on VOUT instead of VIN, the series CD and RD couple a fast fall of VOUT straight onto VG, which turns MP on harder during the edge, and VG no longer charges CD through RD from VIN. On the starting spec, `signoff run signoff/ldo.toml --only spec` read 183 mV to 343 mV of undershoot, the overshoot at ff_hot fell from 203.3 mV to 192.2 mV, and the least phase and gain margins rose from 52.5 deg and 13.9 dB to 70.9 deg and 18.5 dB. With M3, M4 and M12 at L = 0.5 um, a 500 um pass device and gm3 at 0.3 gm2, the same run read 160 mV to 291 mV (9 of 14 cases above 200 mV), with at least 75 deg and 13 dB.

The form was not kept, because the benches could not be made to converge reliably. RD then ties a node that has no other DC path to VOUT or VG, and during ngspice's dynamic gmin stepping the voltage term of the res_xhigh_po model overflows ("out of range for ^" in the resistor's body source). Sign-off voids every run that prints an ngspice error, and here that included dc mismatch samples, the loop at ff_hot with 10 mA and the dropout sweep. With gmin stepping switched off, the dropout sweep at ss_cold left its branch and read 246 mV instead of the 165.9 mV that the stepped sweep finds. Swapping RD and CD did not help. A damping path to VOUT that converges is still the most promising direction, for example with a resistor that the kit models without the voltage term, or as a MOS device.

### The committed spec

A3 shortened M3, M4 and M12 to L = 0.5 um. The crossings run (`runs/ldo/crossings.md`) then read 3.6 dB of gain margin at sf, 125 C, 1.8 V and 4.6 dB at fs, 125 C, 1.8 V, both at 1 mA with 10 pF, against 6 dB. CD at 4 pF instead of 2 pF left those figures unchanged, while the mirrors back at L = 1 um restored 6.2 dB and 7.5 dB there and 11.1 dB at tt. The committed spec is therefore A3 with the mirrors at L = 1 um: CD 2 pF, RD about 66 kohm, a 500 um pass device and gm3 at 0.2 gm2. `signoff run signoff/ldo.toml --only spec` on it reads 225 mV to 387 mV of undershoot (ss_hot, 10 pF) and meets every other binding row at the seven corners, with at least 90.5 deg and 8.7 dB of margin.

## Verdict

The committed design reads 225 mV to 387 mV on the schematic at the seven corners of the limits, worst at ss_hot with 10 pF, and 406 mV at the crossing sf_hot_1v8 that sign-off now also runs, and meets every other binding row at every corner (`README.md`, Rows on the schematic). The best figure of any attempt that kept every other row at the seven corners was A3's 365 mV, which the crossings ruled out, and attempt 3 reached 291 mV in a form whose benches did not converge reliably. Analysis and the three attempts show the row out of reach with this topology within the 10 uA IQ limit: the response that the row needs in the first 10 ns is an order faster than the loop, and the one large-signal path is bounded by the gain margin. The row stays in `signoff/pending` with its best figure. Closing it needs a change of architecture, such as an output stage with a fast local loop or a damping path to VOUT that the simulator handles, and that change needs its own review.
