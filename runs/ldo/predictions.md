# Sizer predictions against simulation

Written by `tests/predict.test` (make test) from `build/ldo/sizing_predictions.tsv` and the benches run in ngspice on the sized schematic. GBW is the loop bench's first unity crossing. Pairs and zeros come from a rational fit of the Tian loop gain from 1 Hz to 3 MHz, with as many poles and zeros as the sizer's model has below 3 MHz; each predicted zero a decade inside that band is held against the nearest fitted zero, and a complex zero by its magnitude, negative in the right half-plane. A comparison holds within a factor of 1.41. The gate currents are predicted at 100 mV of excursion and measured as the bench's peaks over the whole step, so they are listed misses until the sizer predicts the peak itself.

| Figure | Corner | Condition | Predicted | Simulated | Ratio | Verdict |
|---|---|---|---|---|---|---|
| gbw_hz | tt | 50u, 10p | 3.368e+05 | 278200.0 | 1.211 | holds |
| pair_w0 | tt | 50u, 10p | 7.354e+05 | 607800.0 | 1.21 | holds |
| pair_q | tt | 50u, 10p | 0.5632 | 0.556 | 1.013 | holds |
| zero_w0 | tt | 50u, 10p | 7.291e+05 | 603500.0 | 1.208 | holds |
| gbw_hz | tt | 50u, 100p | 3.594e+05 | 295300.0 | 1.217 | holds |
| pair_w0 | tt | 50u, 100p | 7.354e+05 | 607100.0 | 1.211 | holds |
| pair_q | tt | 50u, 100p | 0.5632 | 0.5566 | 1.012 | holds |
| zero_w0 | tt | 50u, 100p | 7.291e+05 | 603000.0 | 1.209 | holds |
| gbw_hz | tt | 1m, 10p | 3.321e+05 | 273900.0 | 1.212 | holds |
| pair_w0 | tt | 1m, 10p | 7.354e+05 | 609100.0 | 1.207 | holds |
| pair_q | tt | 1m, 10p | 0.5632 | 0.5551 | 1.014 | holds |
| zero_w0 | tt | 1m, 10p | 7.291e+05 | 604200.0 | 1.207 | holds |
| gbw_hz | tt | 1m, 100p | 3.332e+05 | 274800.0 | 1.213 | holds |
| pair_w0 | tt | 1m, 100p | 7.354e+05 | 608600.0 | 1.208 | holds |
| pair_q | tt | 1m, 100p | 0.5632 | 0.5554 | 1.014 | holds |
| zero_w0 | tt | 1m, 100p | 7.291e+05 | 604000.0 | 1.207 | holds |
| gbw_hz | tt | 10m, 10p | 3.274e+05 | 268700.0 | 1.219 | holds |
| pair_w0 | tt | 10m, 10p | 7.354e+05 | 609200.0 | 1.207 | holds |
| pair_q | tt | 10m, 10p | 0.5632 | 0.5549 | 1.015 | holds |
| zero_w0 | tt | 10m, 10p | 7.291e+05 | 604400.0 | 1.206 | holds |
| gbw_hz | tt | 10m, 100p | 3.276e+05 | 268900.0 | 1.219 | holds |
| pair_w0 | tt | 10m, 100p | 7.354e+05 | 609200.0 | 1.207 | holds |
| pair_q | tt | 10m, 100p | 0.5632 | 0.5549 | 1.015 | holds |
| zero_w0 | tt | 10m, 100p | 7.291e+05 | 604400.0 | 1.206 | holds |
| load_regulation | tt | 50 uA to 10 mA | 12.6 | 13.07 | 0.964 | holds |
| gate_pull_down | tt | 10 pF | 2.951 | 21.49 | 0.137 | misses |
| gate_pull_up | tt | 10 pF | 6.416 | 16.59 | 0.387 | misses |
| load_regulation | ss_cold | 50 uA to 10 mA | 16.28 | 12.06 | 1.35 | holds |
| gate_pull_down | ss_cold | 10 pF | 2.081 | 20.82 | 0.1 | misses |
| gate_pull_up | ss_cold | 10 pF | 5.375 | 13.6 | 0.395 | misses |
