# Undershoot attempt 1: the spec alone

This note records the first set of attempts to bring the load-step undershoot (row `undershoot`, at most 200 mV, 50 uA to 10 mA in 200 ns, 10 pF and 100 pF) within its limit at every corner. Only the design choices in `spec/ldo_1v2.tcl` were changed. Every variant was sized by `make size` and netlisted by `make netlists`, and then measured with `signoff sim` on the schematic. Sign-off's benches were not changed.

## What sets the undershoot

A load-step bench with extra probes (VR, VGL, N3, ND and the currents of MLb, M12, M7 and MP) was run on the original spec at ss_hot. It showed two dips, and the first one is the deeper.

| Time into the ramp (ns), ss_hot, 10 pF | 0 | 5 | 10 | 12 | 15 | 20 | 200 |
|---|---|---|---|---|---|---|---|
| VOUT (V) | 1.200 | 1.140 | 0.966 | 0.872 | 0.808 | 1.251 | 0.848 |
| VG (V) | 0.988 | 0.983 | 0.963 | not probed | 0.751 | 0.685 | 0.460 |
| M12 current (uA) | 0.35 | 0.36 | 3.1 | not probed | 45.4 | 2.7 | 8.9 |
| MP current (mA) | 0.05 | 0.06 | 0.09 | not probed | 1.23 | 1.41 | 9.93 |

- **Fast dip (first 10 ns to 40 ns).** The load ramps at 50 mA/us, so with MP still at 50 uA the deficit grows as 0.025·t² pC (t in ns). At 10 pF the output passes 200 mV 8.9 ns into the ramp, and at 100 pF after 28 ns. The pull-down through M12 is exponential in the excursion. M12 stays at its idle current up to about 60 mV of undershoot, and reaches 3 uA only at 230 mV, 10 ns into the ramp. By then VG has fallen 26 mV. The minimum (0.788 V) comes 14.5 ns into the ramp, after which M12 reaches 45 uA and VOUT overshoots to 1.25 V.
- **Slow dip (100 ns to 300 ns).** VG must fall about 0.53 V to reach 10 mA at ss_hot. With CD = 6.09 pF behind RD = 29.9 kohm, ND follows VG and RD carries about 300 mV, which is 10 uA of the 9 uA to 14 uA that M12 delivers. VR droops 117 mV. At 100 pF this dip sets the minimum (0.856 V).

## Attempts

The table gives undershoot at 10 pF / 100 pF in mV at each corner, and the worst overshoot (10 pF). The rows of the loop bench were run on the attempts that were candidates for the final spec.

| Attempt | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_hot | fs_cold | Worst overshoot (mV) |
|---|---|---|---|---|---|---|---|---|
| Original spec | 350 / 299 | 412 / 344 | 316 / 278 | 371 / 319 | 276 / 243 | 404 / 343 | 286 / 246 | 203 (ff_hot) |
| A1 | 395 / 349 | 371 / 330 | 290 / 279 | 483 / 379 | 401 / 308 | 364 / 327 | 444 / 386 | 178 (ss_hot) |
| A2 | 344 / 286 | 404 / 327 | 313 / 262 | 365 / 296 | 272 / 233 | 396 / 324 | 281 / 237 | 176 (ss_hot) |
| A3 | 313 / 266 | 365 / 302 | 280 / 245 | 329 / 274 | 251 / 217 | 361 / 303 | 258 / 218 | 175 (ss_hot) |
| A4 | 443 / 356 | 441 / 348 | 381 / 328 | 510 / 324 | 382 / 294 | 436 / 343 | 532 / 364 | 182 (ff_hot) |
| A5 | 418 / 332 | 534 / 413 | 395 / 318 | 440 / 349 | 317 / 263 | 520 / 415 | 330 / 259 | 176 (ss_hot) |
| A6 | 291 / 241 | 331 / 269 | 268 / 225 | 303 / 242 | 234 / 198 | 330 / 272 | 256 / 196 | 169 (ss_hot) |
| A7 | 305 / 254 | 354 / 286 | 276 / 237 | 314 / 256 | 245 / 208 | 349 / 287 | 251 / 208 | 165 (ss_hot) |
| A8 | 305 / 229 | 325 / 255 | 262 / 217 | 293 / 226 | 227 / 190 | 322 / 257 | 310 / 200 | 159 (ss_hot) |

**A1: gm3_fraction 0.2 to 0.42** (M12 from 2 to 6 times M3). This was the direct lever, since the idle current of M12 scales every point of its exponential pull-down. The sizer accepted it inside the gm3 window. The undershoot improved at ss_hot and ss_cold (412 to 371 mV, 316 to 290 mV), but grew at tt, ff and fs (ff_hot 371 to 483 mV). At ff_hot with 10 pF, VOUT swung between 0.78 V and 1.60 V for the first 100 ns, because M12 and M7 drive VG in turn. Rejected.

**A2: CD 6.09 pF to 2 pF, rd_length 4.1 to 9 um (RD 29.9 to 65.9 kohm at tt).** The aim was less charge into the damping network during the slow dip. RD·CD falls from 182 ns to 132 ns. At ss_hot the slow dip rose from 0.85 V to 1.00 V and VR droop fell from 117 mV to 52 mV, but the fast dip was unchanged (0.796 V), so the figures moved by 4 mV to 25 mV. Overshoot at ff_hot came to 176 mV, inside its row.

**A3: A2 with M3, M4 and M12 at L = 0.5 um instead of 1 um, and pass_margin 0.25 to 0.12 (MP 600 to 500 um).** The probe showed N3, the diode node that M12 mirrors, lagging MLb by about 2 ns. 10 ns into the ramp the output falls by about 50 mV per ns, so every nanosecond saved is worth tens of millivolts. Halving L cuts the gate area on N3 by about four. The smaller MP takes less charge on VG for the same step in current, and the dropout stays at 166 mV. All 14 figures improved by 17 mV to 53 mV. The loop bench reads 90.5 deg of least phase margin and 7.8 dB of least gain margin (tt, 1 mA, 10 pF). This is the best spec that keeps every other row.

**A4: A2 with MHa (the GmH and GmL group) at gm/ID 23 instead of 18.4, and CF 0.524 pF to 0.8 pF.** A higher gm/ID gives MLb a steeper exponential at the same idle current, and CF was raised so that VGL would follow SNS despite the wider devices. Every figure got worse, by up to 250 mV (fs_cold, 10 pF), because the wider MLb and MLa load N3 and VGL. Rejected.

**A5: A3 with MHa at gm/ID 15.** This is the opposite direction to A4: smaller devices, hence less capacitance on VGL and N3, but a flatter current rise. Worse everywhere (ss_hot 534 / 413 mV). The gm/ID of 18.4 in the original spec sits near the best point.

**A6: A3 with gm3_fraction 0.3** (M12 three times M3, gm3 8.95 uS against a window ceiling of 19.4 uS at tt). Undershoot improved 10 mV to 40 mV beyond A3, and ff_cold and fs_cold at 100 pF met the row (198 mV, 196 mV). However, the gain margin fell to 3.7 dB at tt, 1 mA, 10 pF (limit 6 dB). Rejected on gain_margin.

**A7: A3 with CD 1.2 pF, rd_length 14 um (102.5 kohm) and pass_margin 0.05.** The damping network and the pass device were made lighter still. Undershoot improved 5 mV to 16 mV beyond A3 except at fs_cold 10 pF. The gain margin fell to 4.3 dB at tt, 1 mA, 10 pF. Rejected on gain_margin.

**A8: A6 and A7 together.** The best undershoot figures of any attempt (ff_cold 100 pF 190 mV; worst still 325 mV at ss_hot 10 pF). The loop is unstable at tt, 1 mA, 10 pF: phase margin -11.4 deg, gain margin -0.5 dB, ring ratio 0.70. Rejected.

## Best spec: A3

Figures from `signoff run signoff/ldo.toml --only spec` on the schematic sized from A3. Load regulation is at most 24.1 uV/mA (ff_hot), vout_mc at most 1.51% (ss_cold, 60 samples), vout error at most 0.086% (ff_hot), start-up at most 30.4 us (ss_cold) and the ring ratio at most 0.00043. Every binding row is met on the schematic except undershoot, and the overshoot miss at ff_hot (203.3 mV) is closed (168.5 mV).

| Corner | Undershoot 10 pF / 100 pF (mV) | Overshoot 10 pF / 100 pF (mV) | Least pm (deg) | Least gain margin (dB) | IQ (uA) | Dropout (mV) |
|---|---|---|---|---|---|---|
| tt | 313.4 / 266.3 | 156.4 / 116.7 | 104.8 (100 pF 50 uA) | 7.8 (10 pF 1 mA) | 2.54 | 126.0 |
| ss_hot | 365.0 / 301.9 | 174.7 / 147.2 | 91.6 (100 pF 10 mA) | 10.0 (10 pF 1 mA) | 3.00 | 126.3 |
| ss_cold | 279.5 / 245.2 | 146.3 / 117.5 | 96.7 (100 pF 10 mA) | 11.0 (10 pF 1 mA) | 1.52 | 165.9 |
| ff_hot | 329.2 / 273.9 | 168.5 / 119.1 | 92.2 (100 pF 50 uA) | 8.2 (10 pF 1 mA) | 4.61 | 100.4 |
| ff_cold | 251.3 / 217.0 | 126.3 / 95.5 | 103.5 (100 pF 50 uA) | 10.9 (100 pF 10 mA) | 2.37 | 124.7 |
| sf_hot | 360.7 / 303.2 | 170.3 / 139.5 | 90.5 (100 pF 10 mA) | 11.5 (10 pF 1 mA) | 3.14 | 122.9 |
| fs_cold | 257.9 / 217.5 | 130.4 / 98.9 | 105.6 (100 pF 50 uA) | 8.2 (100 pF 10 mA) | 2.36 | 123.4 |

## What limits the undershoot

- **Response time at 10 pF.** The output is 200 mV low 8.9 ns into the ramp unless MP has picked up most of the load by then. The only pull-down that grows with the excursion is M12. It follows MLb, whose current rises by e per 50 mV to 65 mV of drive from an idle of one unit current (0.16 uA at tt, 0.25 uA at ss_hot). At 100 mV of undershoot M12 gives 2.9 uA at tt and 2.1 uA at ss_cold (sizer, A3). It reaches tens of microamps only past 200 mV, 10 ns to 12 ns into the ramp, and VG then needs a few more nanoseconds to turn MP on. In the original spec the minimum came 14.5 ns into the ramp at ss_hot.
- **gm3 is capped by the gain margin, not by the window.** The window allows M12 up to about 8 times M3 (gm3 < gm2/2), but 3 times M3 already drops the gain margin to 3.7 dB (A6), and 2 times gives 7.8 dB (A3). About 15 to 25 times M3 at idle would be needed for tens of microamps within the first 100 mV.
- **The damping network trades gain margin for slew.** CD and RD took about 10 uA of the pull-down during the slow dip in the original spec. A2 and A3 halve that load and keep the loop rows, while A7 goes further and loses the gain margin (4.3 dB).
- **IQ leaves little room for a larger class-A drive.** MBG already idles at 7 unit currents, and the row allows about 5 uA more at ff_hot (about 16 unit currents at 0.32 uA). Even all of that spent on MBG and M12 stays an order below the 40 uA of DR1 within 100 mV.

The remaining gap (A3: 218 mV to 365 mV at 10 pF, 217 mV to 303 mV at 100 pF) calls for a pull-down that adds no gm at rest, the deadband booster of finding C1 in `doc/design_review.rst`. That is a change of topology, outside what this spec can do.
