# Sizer predictions against simulation

Written by `tests/predict.test` (make test) from `build/ldo/sizing_predictions.tsv` and the benches run in ngspice on the sized schematic. GBW is the loop bench's first unity crossing. Pairs and zeros come from a rational fit of the Tian loop gain from 1 Hz to 3 MHz, with as many poles and zeros as the sizer's model has below 3 MHz; each predicted zero a decade inside that band is held against the nearest fitted zero, and a complex zero by its magnitude, negative in the right half-plane. A comparison holds within a factor of 1.41. The gate currents are predicted at 100 mV of excursion and measured as the bench's peaks over the whole step, so they are listed misses until the sizer predicts the peak itself. IQ and the reference's unit current come from the iq bench at 50 uA. The sizer applies the kit's temperature coefficients of res_xhigh_po, which ngspice leaves out of that model's body (runs/ldo/resistor_temperature.md), so the ratio of its unit current to the bench's grows when hot and shrinks when cold.

| Figure | Corner | Condition | Predicted | Simulated | Ratio | Verdict |
|---|---|---|---|---|---|---|
| gbw_hz | tt | 50u, 10p | 3.636e+05 | 2.992e+05 | 1.216 | holds |
| pair_w0 | tt | 50u, 10p | 7.354e+05 | 6.062e+05 | 1.213 | holds |
| pair_q | tt | 50u, 10p | 0.5632 | 0.5571 | 1.011 | holds |
| zero_w0 | tt | 50u, 10p | 7.325e+05 | 6.06e+05 | 1.209 | holds |
| gbw_hz | tt | 50u, 100p | 3.768e+05 | 3.09e+05 | 1.219 | holds |
| pair_w0 | tt | 50u, 100p | 7.354e+05 | 6.083e+05 | 1.209 | holds |
| pair_q | tt | 50u, 100p | 0.5632 | 0.5554 | 1.014 | holds |
| zero_w0 | tt | 50u, 100p | 7.325e+05 | 6.07e+05 | 1.207 | holds |
| gbw_hz | tt | 1m, 10p | 3.612e+05 | 2.963e+05 | 1.219 | holds |
| pair_w0 | tt | 1m, 10p | 7.354e+05 | 6.09e+05 | 1.207 | holds |
| pair_q | tt | 1m, 10p | 0.5632 | 0.5549 | 1.015 | holds |
| zero_w0 | tt | 1m, 10p | 7.326e+05 | 6.076e+05 | 1.206 | holds |
| gbw_hz | tt | 1m, 100p | 3.62e+05 | 2.968e+05 | 1.219 | holds |
| pair_w0 | tt | 1m, 100p | 7.354e+05 | 6.059e+05 | 1.214 | holds |
| pair_q | tt | 1m, 100p | 0.5632 | 0.5573 | 1.01 | holds |
| zero_w0 | tt | 1m, 100p | 7.326e+05 | 6.06e+05 | 1.209 | holds |
| gbw_hz | tt | 10m, 10p | 3.59e+05 | 2.938e+05 | 1.222 | holds |
| pair_w0 | tt | 10m, 10p | 7.354e+05 | 6.091e+05 | 1.207 | holds |
| pair_q | tt | 10m, 10p | 0.5632 | 0.5548 | 1.015 | holds |
| zero_w0 | tt | 10m, 10p | 7.327e+05 | 6.078e+05 | 1.205 | holds |
| gbw_hz | tt | 10m, 100p | 3.592e+05 | 2.939e+05 | 1.222 | holds |
| pair_w0 | tt | 10m, 100p | 7.354e+05 | 6.09e+05 | 1.207 | holds |
| pair_q | tt | 10m, 100p | 0.5632 | 0.5549 | 1.015 | holds |
| zero_w0 | tt | 10m, 100p | 7.327e+05 | 6.078e+05 | 1.205 | holds |
| load_regulation | tt | 50 uA to 10 mA | 13.02 | 13.07 | 0.997 | holds |
| gate_pull_down | tt | 10 pF | 17.53 | 21.47 | 0.817 | holds |
| gate_pull_up | tt | 10 pF | 10.61 | 17.34 | 0.612 | misses |
| load_regulation | ss_cold | 50 uA to 10 mA | 16.09 | 12.06 | 1.334 | holds |
| gate_pull_down | ss_cold | 10 pF | 12.72 | 16.82 | 0.757 | holds |
| gate_pull_up | ss_cold | 10 pF | 7.979 | 15.09 | 0.529 | misses |
| iq | tt | 50 uA | 4.89 | 4.042 | 1.21 | holds |
| unit_current | tt | 50 uA | 165 | 137.3 | 1.202 | holds |
| iq | ss_cold | 50 uA | 2.509 | 2.464 | 1.018 | holds |
| unit_current | ss_cold | 50 uA | 94.79 | 87.05 | 1.089 | holds |
| iq | ff_hot | 50 uA | 10.14 | 7.198 | 1.408 | holds |
| unit_current | ff_hot | 50 uA | 324.4 | 231.9 | 1.399 | holds |
