# Sizer predictions against simulation

Written by `tests/predict.test` (make test) from `build/ldo/sizing_predictions.tsv` and the benches run in ngspice on the sized schematic. GBW is the loop bench's first unity crossing. Pairs and zeros come from a rational fit of the Tian loop gain from 1 Hz to 3 MHz, with as many poles and zeros as the sizer's model has below 3 MHz; each predicted zero a decade inside that band is held against the nearest fitted zero, and a complex zero by its magnitude, negative in the right half-plane. A comparison holds within a factor of 1.41. The gate currents are predicted at 100 mV of excursion and measured as the bench's peaks over the whole step, so they are listed misses until the sizer predicts the peak itself.

| Figure | Corner | Condition | Predicted | Simulated | Ratio | Verdict |
|---|---|---|---|---|---|---|
| gbw_hz | tt | 50u, 10p | 4.251e+05 | 350300.0 | 1.213 | holds |
| pair_w0 | tt | 50u, 10p | 7.354e+05 | 605400.0 | 1.215 | holds |
| pair_q | tt | 50u, 10p | 0.5632 | 0.5586 | 1.008 | holds |
| zero_w0 | tt | 50u, 10p | 7.291e+05 | 602000.0 | 1.211 | holds |
| gbw_hz | tt | 50u, 100p | 5.37e+05 | 441500.0 | 1.216 | holds |
| pair_w0 | tt | 50u, 100p | 7.354e+05 | 609200.0 | 1.207 | holds |
| pair_q | tt | 50u, 100p | 0.5632 | 0.5552 | 1.014 | holds |
| zero_w0 | tt | 50u, 100p | 7.291e+05 | 604000.0 | 1.207 | holds |
| gbw_hz | tt | 1m, 10p | 4.174e+05 | 343400.0 | 1.215 | holds |
| pair_w0 | tt | 1m, 10p | 7.354e+05 | 608900.0 | 1.208 | holds |
| pair_q | tt | 1m, 10p | 0.5632 | 0.5552 | 1.014 | holds |
| zero_w0 | tt | 1m, 10p | 7.291e+05 | 604100.0 | 1.207 | holds |
| gbw_hz | tt | 1m, 100p | 4.212e+05 | 346400.0 | 1.216 | holds |
| pair_w0 | tt | 1m, 100p | 7.354e+05 | 607300.0 | 1.211 | holds |
| pair_q | tt | 1m, 100p | 0.5632 | 0.5564 | 1.012 | holds |
| zero_w0 | tt | 1m, 100p | 7.291e+05 | 603300.0 | 1.209 | holds |
| gbw_hz | tt | 10m, 10p | 4.13e+05 | 338000.0 | 1.222 | holds |
| pair_w0 | tt | 10m, 10p | 7.354e+05 | 609000.0 | 1.207 | holds |
| pair_q | tt | 10m, 10p | 0.5632 | 0.555 | 1.015 | holds |
| zero_w0 | tt | 10m, 10p | 7.291e+05 | 604200.0 | 1.207 | holds |
| gbw_hz | tt | 10m, 100p | 4.139e+05 | 338700.0 | 1.222 | holds |
| pair_w0 | tt | 10m, 100p | 7.354e+05 | 608900.0 | 1.208 | holds |
| pair_q | tt | 10m, 100p | 0.5632 | 0.5551 | 1.014 | holds |
| zero_w0 | tt | 10m, 100p | 7.291e+05 | 604200.0 | 1.207 | holds |
| load_regulation | tt | 50 uA to 10 mA | 12.6 | 13.07 | 0.964 | holds |
| gate_pull_down | tt | 10 pF | 2.951 | 42.47 | 0.069 | misses |
| gate_pull_up | tt | 10 pF | 6.416 | 20.35 | 0.315 | misses |
| load_regulation | ss_cold | 50 uA to 10 mA | 16.28 | 12.06 | 1.35 | holds |
| gate_pull_down | ss_cold | 10 pF | 2.081 | 38.55 | 0.054 | misses |
| gate_pull_up | ss_cold | 10 pF | 5.375 | 16.5 | 0.326 | misses |
