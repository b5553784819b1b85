# Sizer predictions against simulation

Written by `tests/predict.test` (make test) from `build/ldo/sizing_predictions.tsv`, the pass-width sweep in `build/ldo/sizing.md` and the benches run in ngspice on the sized schematic. A comparison holds when prediction and simulation lie within a factor of 1.41 of each other, and a count of crossings holds when both counts are equal. A listed miss is a comparison known to miss; it stays in the table, and the test fails if it starts to hold.

The loop bench runs at tt at every load and CL. GBW is the first downward unity crossing on both sides. The phase margin is the least over every unity crossing, and the gain margin the least over every -180 deg crossing, or the attenuation at 10 GHz where the phase never reaches -180 deg; both ratios are taken on degrees and dB. The crossings are counted below 3 MHz by direction, from the model's list and from the bench's printed crossings. Pairs and zeros come from a rational fit of the Tian loop gain from 1 Hz to 3 MHz, with as many poles and zeros as the sizer's model has below 3 MHz; each predicted zero a decade inside that band is held against the nearest fitted zero, and a complex zero by its magnitude, negative in the right half-plane.

The load-step bench runs at 10 pF, the load capacitance of the sizer's pass-width sweep, and ss_hot is the sweep's hot corner, the one with the largest predicted undershoot. The branch's idle current is MCN's drain current before the step, at tt, ss_cold, ss_hot and ff_hot. The gate currents are the peaks of the net current out of and into VG through MBG, M12, MCN, M7 and MPS during the rising and the falling load; the sizer takes them from its charge integration over the whole step, at tt, ss_cold and ss_hot. Undershoot and overshoot are compared at tt and ss_hot at the drawn pass width, which is the sweep's held point: the test checks that the sweep's drawn row reads the tsv's undershoot, and no other width of the sweep is simulated. The VG loading is the undershoot that 0.1 pF adds at ss_hot: the sizer's rise from `sizing.md` against the bench run again on a copy of its deck with 0.1 pF from VG to VIN inside the ldo subcircuit, less the run without it.

Load regulation comes from the dc bench at tt and ss_cold, and IQ and the reference's unit current from the iq bench at 50 uA at tt, ss_cold and ff_hot.

Every bench runs with the bodies of RREF and RD scaled to res_xhigh_po's temperature coefficients at the corner's temperature and resistor corner (blocks/ldo/benches/coefficients.tcl), because the sizer applies them and ngspice leaves them out of the model's body (runs/ldo/resistor_temperature.md). The crossings at tt with 50 uA and 10 pF, 50 uA and 100 pF, and 1 mA and 100 pF are listed misses. The bench's loop gain rises above unity again at 2.5 MHz with 50 uA and 10 pF and at 2.7 MHz with 1 mA and 100 pF, where the model places that upward crossing at 3.4 MHz and 3.5 MHz, above the 3 MHz edge of the count. With 50 uA and 100 pF both rise again below 3 MHz, but the bench falls below unity a second time at 2.9 MHz and the model at 3.4 MHz. These frequencies come from the run of this check on the commit that listed the three misses. The phase margin, taken over every crossing, still holds at each.

| Figure | Corner | Condition | Predicted | Simulated | Ratio | Verdict |
|---|---|---|---|---|---|---|
| gbw_hz | tt | 50u, 10p | 3.581e+05 | 2.848e+05 | 1.257 | holds |
| pm_deg | tt | 50u, 10p | 69.51 | 65.75 | 1.057 | holds |
| gain_margin_db | tt | 50u, 10p | 47.83 | 41.38 | 1.156 | holds |
| crossings | tt | 50u, 10p | 1 down, 0 up | 1 down, 1 up | - | misses, listed |
| pair_w0 | tt | 50u, 10p | 7.354e+05 | 5.866e+05 | 1.254 | holds |
| pair_q | tt | 50u, 10p | 0.5632 | 0.5592 | 1.007 | holds |
| zero_w0 | tt | 50u, 10p | 7.328e+05 | 5.866e+05 | 1.249 | holds |
| gbw_hz | tt | 50u, 100p | 3.694e+05 | 2.925e+05 | 1.263 | holds |
| pm_deg | tt | 50u, 100p | 105.8 | 105.3 | 1.005 | holds |
| gain_margin_db | tt | 50u, 100p | 67.74 | 60.95 | 1.111 | holds |
| crossings | tt | 50u, 100p | 1 down, 1 up | 2 down, 1 up | - | misses, listed |
| pair_w0 | tt | 50u, 100p | 7.354e+05 | 5.885e+05 | 1.25 | holds |
| pair_q | tt | 50u, 100p | 0.5632 | 0.5575 | 1.01 | holds |
| zero_w0 | tt | 50u, 100p | 7.328e+05 | 5.876e+05 | 1.247 | holds |
| gbw_hz | tt | 1m, 10p | 3.566e+05 | 2.812e+05 | 1.268 | holds |
| pm_deg | tt | 1m, 10p | 101.8 | 95.26 | 1.068 | holds |
| gain_margin_db | tt | 1m, 10p | 38.54 | 37.27 | 1.034 | holds |
| crossings | tt | 1m, 10p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 1m, 10p | 7.354e+05 | 5.894e+05 | 1.248 | holds |
| pair_q | tt | 1m, 10p | 0.5632 | 0.5581 | 1.009 | holds |
| zero_w0 | tt | 1m, 10p | 7.328e+05 | 5.882e+05 | 1.246 | holds |
| gbw_hz | tt | 1m, 100p | 3.572e+05 | 2.816e+05 | 1.268 | holds |
| pm_deg | tt | 1m, 100p | 73.18 | 65.05 | 1.125 | holds |
| gain_margin_db | tt | 1m, 100p | 58.44 | 56.83 | 1.028 | holds |
| crossings | tt | 1m, 100p | 1 down, 0 up | 1 down, 1 up | - | misses, listed |
| pair_w0 | tt | 1m, 100p | 7.354e+05 | 5.862e+05 | 1.254 | holds |
| pair_q | tt | 1m, 100p | 0.5632 | 0.5609 | 1.004 | holds |
| zero_w0 | tt | 1m, 100p | 7.328e+05 | 5.865e+05 | 1.249 | holds |
| gbw_hz | tt | 10m, 10p | 3.557e+05 | 2.8e+05 | 1.27 | holds |
| pm_deg | tt | 10m, 10p | 106.5 | 105.8 | 1.006 | holds |
| gain_margin_db | tt | 10m, 10p | 27.54 | 29.1 | 0.946 | holds |
| crossings | tt | 10m, 10p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 10m, 10p | 7.354e+05 | 5.894e+05 | 1.248 | holds |
| pair_q | tt | 10m, 10p | 0.5632 | 0.558 | 1.009 | holds |
| zero_w0 | tt | 10m, 10p | 7.328e+05 | 5.883e+05 | 1.246 | holds |
| gbw_hz | tt | 10m, 100p | 3.558e+05 | 2.801e+05 | 1.27 | holds |
| pm_deg | tt | 10m, 100p | 95.4 | 88.48 | 1.078 | holds |
| gain_margin_db | tt | 10m, 100p | 47.43 | 48.64 | 0.975 | holds |
| crossings | tt | 10m, 100p | 1 down, 0 up | 1 down, 0 up | - | holds |
| pair_w0 | tt | 10m, 100p | 7.354e+05 | 5.896e+05 | 1.247 | holds |
| pair_q | tt | 10m, 100p | 0.5632 | 0.558 | 1.009 | holds |
| zero_w0 | tt | 10m, 100p | 7.328e+05 | 5.884e+05 | 1.245 | holds |
| load_regulation | tt | 50 uA to 10 mA | 10.67 | 9.847 | 1.083 | holds |
| load_regulation | ss_cold | 50 uA to 10 mA | 10.65 | 10.49 | 1.015 | holds |
| branch_idle | tt | 10 pF | 2.233 | 1.77 | 1.262 | holds |
| gate_pull_down | tt | 10 pF | 20.3 | 21.71 | 0.935 | holds |
| gate_pull_up | tt | 10 pF | 17.08 | 19.39 | 0.881 | holds |
| undershoot | tt | 10 pF, W = 500 um | 110.1 | 133.5 | 0.825 | holds |
| overshoot | tt | 10 pF, W = 500 um | 118.1 | 136 | 0.868 | holds |
| branch_idle | ss_cold | 10 pF | 1.197 | 1.007 | 1.188 | holds |
| gate_pull_down | ss_cold | 10 pF | 14.04 | 16.53 | 0.85 | holds |
| gate_pull_up | ss_cold | 10 pF | 13.09 | 16.5 | 0.793 | holds |
| branch_idle | ss_hot | 10 pF | 3.517 | 2.866 | 1.227 | holds |
| gate_pull_down | ss_hot | 10 pF | 27.45 | 29.87 | 0.919 | holds |
| gate_pull_up | ss_hot | 10 pF | 19.86 | 24.91 | 0.797 | holds |
| undershoot | ss_hot | 10 pF, W = 500 um | 132.3 | 153.5 | 0.862 | holds |
| overshoot | ss_hot | 10 pF, W = 500 um | 133.6 | 153 | 0.873 | holds |
| branch_idle | ff_hot | 10 pF | 4.655 | 3.555 | 1.31 | holds |
| vg_loading | ss_hot | 0.1 pF on VG, 10 pF | 11.2 | 9.344 | 1.199 | holds |
| iq | tt | 50 uA | 4.65 | 3.671 | 1.267 | holds |
| unit_current | tt | 50 uA | 165 | 131.2 | 1.258 | holds |
| iq | ss_cold | 50 uA | 2.38 | 2.008 | 1.185 | holds |
| unit_current | ss_cold | 50 uA | 94.79 | 74.17 | 1.278 | holds |
| iq | ff_hot | 50 uA | 9.702 | 7.661 | 1.266 | holds |
| unit_current | ff_hot | 50 uA | 324.4 | 261.1 | 1.243 | holds |
