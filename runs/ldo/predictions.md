# Sizer predictions against simulation

Written by `tests/predict.test` (make test) from `build/ldo/sizing_predictions.tsv`, the pass-width sweep in `build/ldo/sizing.md` and the benches run in ngspice on the sized schematic. A comparison holds when prediction and simulation lie within a factor of 1.41 of each other, and a count of crossings holds when both counts are equal. A listed miss is a comparison known to miss; it stays in the table, and the test fails if it starts to hold.

The loop bench runs at tt at every load and CL. GBW is the first downward unity crossing on both sides. The phase margin is the least over every unity crossing, and the gain margin the least over every -180 deg crossing, or the attenuation at 10 GHz where the phase never reaches -180 deg; both ratios are taken on degrees and dB. The crossings are counted below 3 MHz by direction, from the model's list and from the bench's printed crossings. Pairs and zeros come from a rational fit of the Tian loop gain from 1 Hz to 3 MHz, with as many poles and zeros as the sizer's model has below 3 MHz; each predicted zero a decade inside that band is held against the nearest fitted zero, and a complex zero by its magnitude, negative in the right half-plane.

The load-step bench runs at 10 pF, the load capacitance of the sizer's pass-width sweep, and ss_hot is the sweep's hot corner, the one with the largest predicted undershoot. The branch's idle current is MCN's drain current before the step, at tt, ss_cold, ss_hot and ff_hot. The gate currents are the peaks of the net current out of and into VG through MBG, M12, MCN, M7 and MPS during the rising and the falling load; the sizer takes them from its charge integration over the whole step, at tt, ss_cold and ss_hot. Undershoot and overshoot are compared at tt and ss_hot at the drawn pass width, which is the sweep's held point: the test checks that the sweep's drawn row reads the tsv's undershoot, and no other width of the sweep is simulated. The VG loading is the undershoot that 0.1 pF adds at ss_hot: the sizer's rise from `sizing.md` against the bench run again on a copy of its deck with 0.1 pF from VG to VIN inside the ldo subcircuit, less the run without it.

Load regulation comes from the dc bench at tt and ss_cold, and IQ and the reference's unit current from the iq bench at 50 uA at tt, ss_cold and ff_hot.

The branch's idle current is a listed miss at the hot corners. MSN mirrors the reference, and the sizer applies the kit's temperature coefficients of res_xhigh_po, which ngspice leaves out of that model's body (runs/ldo/resistor_temperature.md), so the ratio of the sizer's unit current to the bench's, and of the idle current with it, grows when hot and shrinks when cold.

| Figure | Corner | Condition | Predicted | Simulated | Ratio | Verdict |
|---|---|---|---|---|---|---|
| gbw_hz | tt | 50u, 10p | 3.636e+05 | 2.992e+05 | 1.216 | holds |
| pm_deg | tt | 50u, 10p | 75.73 | 69.21 | 1.094 | holds |
| gain_margin_db | tt | 50u, 10p | 49.64 | 43.08 | 1.152 | holds |
| crossings | tt | 50u, 10p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 50u, 10p | 7.354e+05 | 6.062e+05 | 1.213 | holds |
| pair_q | tt | 50u, 10p | 0.5632 | 0.5571 | 1.011 | holds |
| zero_w0 | tt | 50u, 10p | 7.325e+05 | 6.06e+05 | 1.209 | holds |
| gbw_hz | tt | 50u, 100p | 3.768e+05 | 3.09e+05 | 1.219 | holds |
| pm_deg | tt | 50u, 100p | 106.5 | 106.6 | 0.999 | holds |
| gain_margin_db | tt | 50u, 100p | 69.55 | 62.71 | 1.109 | holds |
| crossings | tt | 50u, 100p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 50u, 100p | 7.354e+05 | 6.083e+05 | 1.209 | holds |
| pair_q | tt | 50u, 100p | 0.5632 | 0.5554 | 1.014 | holds |
| zero_w0 | tt | 50u, 100p | 7.325e+05 | 6.07e+05 | 1.207 | holds |
| gbw_hz | tt | 1m, 10p | 3.612e+05 | 2.963e+05 | 1.219 | holds |
| pm_deg | tt | 1m, 10p | 107.7 | 95.08 | 1.133 | holds |
| gain_margin_db | tt | 1m, 10p | 41.03 | 39.58 | 1.036 | holds |
| crossings | tt | 1m, 10p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 1m, 10p | 7.354e+05 | 6.09e+05 | 1.207 | holds |
| pair_q | tt | 1m, 10p | 0.5632 | 0.5549 | 1.015 | holds |
| zero_w0 | tt | 1m, 10p | 7.326e+05 | 6.076e+05 | 1.206 | holds |
| gbw_hz | tt | 1m, 100p | 3.62e+05 | 2.968e+05 | 1.219 | holds |
| pm_deg | tt | 1m, 100p | 77.54 | 64.89 | 1.195 | holds |
| gain_margin_db | tt | 1m, 100p | 60.92 | 59.21 | 1.029 | holds |
| crossings | tt | 1m, 100p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 1m, 100p | 7.354e+05 | 6.059e+05 | 1.214 | holds |
| pair_q | tt | 1m, 100p | 0.5632 | 0.5573 | 1.01 | holds |
| zero_w0 | tt | 1m, 100p | 7.326e+05 | 6.06e+05 | 1.209 | holds |
| gbw_hz | tt | 10m, 10p | 3.59e+05 | 2.938e+05 | 1.222 | holds |
| pm_deg | tt | 10m, 10p | 107.7 | 107 | 1.006 | holds |
| gain_margin_db | tt | 10m, 10p | 30.03 | 31.6 | 0.95 | holds |
| crossings | tt | 10m, 10p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 10m, 10p | 7.354e+05 | 6.091e+05 | 1.207 | holds |
| pair_q | tt | 10m, 10p | 0.5632 | 0.5548 | 1.015 | holds |
| zero_w0 | tt | 10m, 10p | 7.327e+05 | 6.078e+05 | 1.205 | holds |
| gbw_hz | tt | 10m, 100p | 3.592e+05 | 2.939e+05 | 1.222 | holds |
| pm_deg | tt | 10m, 100p | 101.7 | 87.99 | 1.155 | holds |
| gain_margin_db | tt | 10m, 100p | 49.92 | 51.21 | 0.975 | holds |
| crossings | tt | 10m, 100p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 10m, 100p | 7.354e+05 | 6.09e+05 | 1.207 | holds |
| pair_q | tt | 10m, 100p | 0.5632 | 0.5549 | 1.015 | holds |
| zero_w0 | tt | 10m, 100p | 7.327e+05 | 6.078e+05 | 1.205 | holds |
| load_regulation | tt | 50 uA to 10 mA | 13.02 | 12.79 | 1.018 | holds |
| load_regulation | ss_cold | 50 uA to 10 mA | 16.09 | 12.68 | 1.268 | holds |
| branch_idle | tt | 10 pF | 1.49 | 1.234 | 1.208 | holds |
| gate_pull_down | tt | 10 pF | 18.39 | 21.47 | 0.857 | holds |
| gate_pull_up | tt | 10 pF | 14.84 | 17.34 | 0.856 | holds |
| undershoot | tt | 10 pF, W = 540 um | 121.3 | 145.4 | 0.834 | holds |
| overshoot | tt | 10 pF, W = 540 um | 123.3 | 143 | 0.863 | holds |
| branch_idle | ss_cold | 10 pF | 0.8111 | 0.7874 | 1.03 | holds |
| gate_pull_down | ss_cold | 10 pF | 13.16 | 16.82 | 0.782 | holds |
| gate_pull_up | ss_cold | 10 pF | 11.14 | 15.09 | 0.738 | holds |
| branch_idle | ss_hot | 10 pF | 2.346 | 1.525 | 1.539 | misses, listed |
| gate_pull_down | ss_hot | 10 pF | 24.58 | 27.46 | 0.895 | holds |
| gate_pull_up | ss_hot | 10 pF | 16.76 | 19.4 | 0.864 | holds |
| undershoot | ss_hot | 10 pF, W = 540 um | 144.5 | 181.6 | 0.796 | holds |
| overshoot | ss_hot | 10 pF, W = 540 um | 137.6 | 165.6 | 0.831 | holds |
| branch_idle | ff_hot | 10 pF | 3.109 | 2.102 | 1.479 | misses, listed |
| vg_loading | ss_hot | 0.1 pF on VG, 10 pF | 13.7 | 11.64 | 1.177 | holds |
| iq | tt | 50 uA | 4.89 | 4.042 | 1.21 | holds |
| unit_current | tt | 50 uA | 165 | 137.3 | 1.202 | holds |
| iq | ss_cold | 50 uA | 2.509 | 2.464 | 1.018 | holds |
| unit_current | ss_cold | 50 uA | 94.79 | 87.05 | 1.089 | holds |
| iq | ff_hot | 50 uA | 10.14 | 7.198 | 1.408 | holds |
| unit_current | ff_hot | 50 uA | 324.4 | 231.9 | 1.399 | holds |
