# Sizer predictions against simulation

Written by `tests/predict.test` (make test) from `build/ldo/sizing_predictions.tsv` and the benches run in ngspice on the sized schematic. GBW is the loop bench's first unity crossing. Pairs and zeros come from a rational fit of the Tian loop gain from 1 Hz to 3 MHz, with as many poles and zeros as the sizer's model has below 3 MHz; each predicted zero a decade inside that band is held against the nearest fitted zero, and a complex zero by its magnitude, negative in the right half-plane. A comparison holds within a factor of 1.41. The gate currents are predicted at 100 mV of excursion and measured as the bench's peaks over the whole step, so they are listed misses until the sizer predicts the peak itself. IQ and the reference's unit current come from the iq bench at 50 uA. The sizer applies the kit's temperature coefficients of res_xhigh_po, which ngspice leaves out of that model's body (runs/ldo/resistor_temperature.md), so the ratio of its unit current to the bench's grows when hot and shrinks when cold.

| Figure | Corner | Condition | Predicted | Simulated | Ratio | Verdict |
|---|---|---|---|---|---|---|
| gbw_hz | tt | 50u, 10p | 4.303e+05 | 3.54e+05 | 1.215 | holds |
| pair_w0 | tt | 50u, 10p | 7.354e+05 | 6.079e+05 | 1.21 | holds |
| pair_q | tt | 50u, 10p | 0.5632 | 0.5564 | 1.012 | holds |
| zero_w0 | tt | 50u, 10p | 7.291e+05 | 6.034e+05 | 1.208 | holds |
| gbw_hz | tt | 50u, 100p | 4.676e+05 | 3.826e+05 | 1.222 | holds |
| pair_w0 | tt | 50u, 100p | 7.354e+05 | 6.094e+05 | 1.207 | holds |
| pair_q | tt | 50u, 100p | 0.5632 | 0.5549 | 1.015 | holds |
| zero_w0 | tt | 50u, 100p | 7.291e+05 | 6.042e+05 | 1.207 | holds |
| gbw_hz | tt | 1m, 10p | 4.271e+05 | 3.509e+05 | 1.217 | holds |
| pair_w0 | tt | 1m, 10p | 7.354e+05 | 6.087e+05 | 1.208 | holds |
| pair_q | tt | 1m, 10p | 0.5632 | 0.5553 | 1.014 | holds |
| zero_w0 | tt | 1m, 10p | 7.291e+05 | 6.04e+05 | 1.207 | holds |
| gbw_hz | tt | 1m, 100p | 4.29e+05 | 3.524e+05 | 1.217 | holds |
| pair_w0 | tt | 1m, 100p | 7.354e+05 | 6.078e+05 | 1.21 | holds |
| pair_q | tt | 1m, 100p | 0.5632 | 0.5562 | 1.013 | holds |
| zero_w0 | tt | 1m, 100p | 7.291e+05 | 6.035e+05 | 1.208 | holds |
| gbw_hz | tt | 10m, 10p | 4.254e+05 | 3.481e+05 | 1.222 | holds |
| pair_w0 | tt | 10m, 10p | 7.354e+05 | 6.088e+05 | 1.208 | holds |
| pair_q | tt | 10m, 10p | 0.5632 | 0.5552 | 1.014 | holds |
| zero_w0 | tt | 10m, 10p | 7.291e+05 | 6.042e+05 | 1.207 | holds |
| gbw_hz | tt | 10m, 100p | 4.258e+05 | 3.485e+05 | 1.222 | holds |
| pair_w0 | tt | 10m, 100p | 7.354e+05 | 6.088e+05 | 1.208 | holds |
| pair_q | tt | 10m, 100p | 0.5632 | 0.5552 | 1.014 | holds |
| zero_w0 | tt | 10m, 100p | 7.291e+05 | 6.041e+05 | 1.207 | holds |
| load_regulation | tt | 50 uA to 10 mA | 13.3 | 14.28 | 0.932 | holds |
| gate_pull_down | tt | 10 pF | 2.95 | 37.2 | 0.079 | misses |
| gate_pull_up | tt | 10 pF | 6.317 | 13.22 | 0.478 | misses |
| load_regulation | ss_cold | 50 uA to 10 mA | 17.46 | 14.8 | 1.18 | holds |
| gate_pull_down | ss_cold | 10 pF | 2.08 | 35.35 | 0.059 | misses |
| gate_pull_up | ss_cold | 10 pF | 4.537 | 11.41 | 0.398 | misses |
| iq | tt | 50 uA | 3.058 | 2.544 | 1.202 | holds |
| unit_current | tt | 50 uA | 165 | 137.3 | 1.202 | holds |
| iq | ss_cold | 50 uA | 1.614 | 1.518 | 1.064 | holds |
| unit_current | ss_cold | 50 uA | 94.79 | 87.05 | 1.089 | holds |
| iq | ff_hot | 50 uA | 6.295 | 4.609 | 1.366 | holds |
| unit_current | ff_hot | 50 uA | 324.4 | 231.9 | 1.399 | holds |
