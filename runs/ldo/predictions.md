# Sizer predictions against simulation

Written by `tests/predict.test` (make test) from `build/ldo/sizing_predictions.tsv`, the pass-width sweep in `build/ldo/sizing.md` and the benches run in ngspice on the sized schematic. A comparison holds when prediction and simulation lie within a factor of 1.41 of each other, and a count of crossings holds when both counts are equal. A listed miss is a comparison known to miss; it stays in the table, and the test fails if it starts to hold.

The loop bench runs at tt at every load and CL. GBW is the first downward unity crossing on both sides. The phase margin is the least over every unity crossing, and the gain margin the least over every -180 deg crossing, or the attenuation at 10 GHz where the phase never reaches -180 deg; both ratios are taken on degrees and dB. The crossings are counted below 3 MHz by direction, from the model's list and from the bench's printed crossings. Pairs and zeros come from a rational fit of the Tian loop gain from 1 Hz to 3 MHz, with as many poles and zeros as the sizer's model has below 3 MHz; each predicted zero a decade inside that band is held against the nearest fitted zero, and a complex zero by its magnitude, negative in the right half-plane.

The load-step bench runs at 10 pF, the load capacitance of the sizer's pass-width sweep, and ss_hot is the sweep's hot corner, the one with the largest predicted undershoot. The branch's idle current is MCN's drain current before the step, at tt, ss_cold, ss_hot and ff_hot. The gate currents are the peaks of the net current out of and into VG through MBG, M12, MCN, M7 and MPS during the rising and the falling load; the sizer takes them from its charge integration over the whole step, at tt, ss_cold and ss_hot. Undershoot and overshoot are compared at tt and ss_hot at the drawn pass width, which is the sweep's held point: the test checks that the sweep's drawn row reads the tsv's undershoot, and no other width of the sweep is simulated. The VG loading is the undershoot that 0.1 pF adds at ss_hot: the sizer's rise from `sizing.md` against the bench run again on a copy of its deck with 0.1 pF from VG to VIN inside the ldo subcircuit, less the run without it.

Load regulation comes from the dc bench at tt and ss_cold, and IQ and the reference's unit current from the iq bench at 50 uA at tt, ss_cold and ff_hot.

The branch's idle current is a listed miss at the hot corners. MSN mirrors the reference, and the sizer applies the kit's temperature coefficients of res_xhigh_po, which ngspice leaves out of that model's body (runs/ldo/resistor_temperature.md), so the ratio of the sizer's unit current to the bench's, and of the idle current with it, grows when hot and shrinks when cold. IQ at ff_hot is a listed miss for the same reason, since the branch idles at 14 unit currents (1.417 on the commit that raised it). The crossings at tt with 50 uA and 100 pF are a listed miss: the bench crosses unity three times below 3 MHz (down, up, down) where the model crosses once, and the phase margin, taken over every crossing, still holds there.

| Figure | Corner | Condition | Predicted | Simulated | Ratio | Verdict |
|---|---|---|---|---|---|---|
| gbw_hz | tt | 50u, 10p | 3.67e+05 | 3.028e+05 | 1.212 | holds |
| pm_deg | tt | 50u, 10p | 66.03 | 61.48 | 1.074 | holds |
| gain_margin_db | tt | 50u, 10p | 49.52 | 43.07 | 1.15 | holds |
| crossings | tt | 50u, 10p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 50u, 10p | 7.354e+05 | 6.073e+05 | 1.211 | holds |
| pair_q | tt | 50u, 10p | 0.5632 | 0.5565 | 1.012 | holds |
| zero_w0 | tt | 50u, 10p | 7.321e+05 | 6.065e+05 | 1.207 | holds |
| gbw_hz | tt | 50u, 100p | 3.79e+05 | 3.117e+05 | 1.216 | holds |
| pm_deg | tt | 50u, 100p | 105 | 105.1 | 0.999 | holds |
| gain_margin_db | tt | 50u, 100p | 69.43 | 62.68 | 1.108 | holds |
| crossings | tt | 50u, 100p | 1 down, 0 up | 2 down, 1 up | - | misses, listed |
| pair_w0 | tt | 50u, 100p | 7.354e+05 | 6.09e+05 | 1.207 | holds |
| pair_q | tt | 50u, 100p | 0.5632 | 0.5551 | 1.015 | holds |
| zero_w0 | tt | 50u, 100p | 7.321e+05 | 6.073e+05 | 1.205 | holds |
| gbw_hz | tt | 1m, 10p | 3.647e+05 | 3e+05 | 1.215 | holds |
| pm_deg | tt | 1m, 10p | 103 | 89.42 | 1.151 | holds |
| gain_margin_db | tt | 1m, 10p | 41.11 | 39.74 | 1.034 | holds |
| crossings | tt | 1m, 10p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 1m, 10p | 7.354e+05 | 6.096e+05 | 1.206 | holds |
| pair_q | tt | 1m, 10p | 0.5632 | 0.5547 | 1.015 | holds |
| zero_w0 | tt | 1m, 10p | 7.322e+05 | 6.078e+05 | 1.205 | holds |
| gbw_hz | tt | 1m, 100p | 3.653e+05 | 3.005e+05 | 1.216 | holds |
| pm_deg | tt | 1m, 100p | 67.88 | 56.5 | 1.201 | holds |
| gain_margin_db | tt | 1m, 100p | 61 | 59.34 | 1.028 | holds |
| crossings | tt | 1m, 100p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 1m, 100p | 7.354e+05 | 6.071e+05 | 1.211 | holds |
| pair_q | tt | 1m, 100p | 0.5632 | 0.5568 | 1.011 | holds |
| zero_w0 | tt | 1m, 100p | 7.322e+05 | 6.065e+05 | 1.207 | holds |
| gbw_hz | tt | 10m, 10p | 3.626e+05 | 2.977e+05 | 1.218 | holds |
| pm_deg | tt | 10m, 10p | 106.3 | 105.6 | 1.006 | holds |
| gain_margin_db | tt | 10m, 10p | 30.05 | 31.79 | 0.945 | holds |
| crossings | tt | 10m, 10p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 10m, 10p | 7.354e+05 | 6.096e+05 | 1.206 | holds |
| pair_q | tt | 10m, 10p | 0.5632 | 0.5546 | 1.015 | holds |
| zero_w0 | tt | 10m, 10p | 7.323e+05 | 6.08e+05 | 1.204 | holds |
| gbw_hz | tt | 10m, 100p | 3.627e+05 | 2.979e+05 | 1.218 | holds |
| pm_deg | tt | 10m, 100p | 92.99 | 78.92 | 1.178 | holds |
| gain_margin_db | tt | 10m, 100p | 49.94 | 51.37 | 0.972 | holds |
| crossings | tt | 10m, 100p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 10m, 100p | 7.354e+05 | 6.097e+05 | 1.206 | holds |
| pair_q | tt | 10m, 100p | 0.5632 | 0.5546 | 1.015 | holds |
| zero_w0 | tt | 10m, 100p | 7.323e+05 | 6.081e+05 | 1.204 | holds |
| load_regulation | tt | 50 uA to 10 mA | 12.9 | 12.34 | 1.046 | holds |
| load_regulation | ss_cold | 50 uA to 10 mA | 15.6 | 11.8 | 1.322 | holds |
| branch_idle | tt | 10 pF | 2.086 | 1.728 | 1.207 | holds |
| gate_pull_down | tt | 10 pF | 19.93 | 22.5 | 0.886 | holds |
| gate_pull_up | tt | 10 pF | 15.46 | 18.14 | 0.852 | holds |
| undershoot | tt | 10 pF, W = 560 um | 113.2 | 138.2 | 0.819 | holds |
| overshoot | tt | 10 pF, W = 560 um | 115.2 | 134.9 | 0.854 | holds |
| branch_idle | ss_cold | 10 pF | 1.14 | 1.105 | 1.032 | holds |
| gate_pull_down | ss_cold | 10 pF | 14.44 | 18.15 | 0.796 | holds |
| gate_pull_up | ss_cold | 10 pF | 11.76 | 15.7 | 0.749 | holds |
| branch_idle | ss_hot | 10 pF | 3.285 | 2.138 | 1.536 | misses, listed |
| gate_pull_down | ss_hot | 10 pF | 26.08 | 28.73 | 0.908 | holds |
| gate_pull_up | ss_hot | 10 pF | 17.86 | 20.74 | 0.862 | holds |
| undershoot | ss_hot | 10 pF, W = 560 um | 133.9 | 171.8 | 0.779 | holds |
| overshoot | ss_hot | 10 pF, W = 560 um | 130.1 | 158.8 | 0.819 | holds |
| branch_idle | ff_hot | 10 pF | 4.353 | 2.941 | 1.48 | misses, listed |
| vg_loading | ss_hot | 0.1 pF on VG, 10 pF | 12.9 | 10.76 | 1.199 | holds |
| iq | tt | 50 uA | 5.557 | 4.588 | 1.211 | holds |
| unit_current | tt | 50 uA | 165 | 137.3 | 1.202 | holds |
| iq | ss_cold | 50 uA | 2.83 | 2.812 | 1.006 | holds |
| unit_current | ss_cold | 50 uA | 94.79 | 87.05 | 1.089 | holds |
| iq | ff_hot | 50 uA | 11.54 | 8.142 | 1.417 | misses, listed |
| unit_current | ff_hot | 50 uA | 324.4 | 231.9 | 1.399 | holds |
