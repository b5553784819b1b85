# Crossings of the specification's ranges

The loop, load-step and dc benches were run once, outside CI, on the sized schematic with the slew branch at the crossings that the specification's ranges allow beyond its corners. The corners are defined in `signoff/ldo_crossings.toml`, which includes `signoff/ldo.toml`, and the benches were run as

    signoff sim signoff/ldo_crossings.toml loop loadstep --corner CORNERS --schematic -j 4
    signoff sim signoff/ldo_crossings.toml dc --corner CORNERS --schematic -j 3

with CORNERS the ten corners below, on the commit that added the branch (loop and load step) and on the commit that merged the dc bench's confirmed operating points (dc). The loop figures are the worst over 50 uA, 1 mA and 10 mA with 10 pF and 100 pF, the load-step figures the worst of 10 pF and 100 pF, and `vout_mc` the worst of 30 mismatch samples.

| Corner | Process | VIN (V) | Temperature (C) | R and C | pm (deg) | gain_margin (dB) | ring ratio | undershoot (mV) | overshoot (mV) | load_regulation (uV/mA) | vout (%) | vout_mc (%) | line_regulation (mV/V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_1v4 | ff | 1.4 | 125 | low | 73.6 | 35.4 | 5.7e-05 | 173.4 | 151.1 | 22.2 | 0.036 | 1.23 | 1.765 |
| ff_hot_rc_high | ff | 1.8 | 125 | high | 69.3 | 31.8 | 1.1e-04 | 177.2 | 171.7 | 19.8 | 0.089 | 1.26 | 1.601 |
| ff_cold_rc_high | ff | 1.8 | -40 | high | 79.9 | 29.3 | 2.1e-04 | 129.0 | 131.1 | 12.0 | 0.046 | 1.14 | 1.398 |
| ss_cold_rc_low | ss | 1.4 | -40 | low | 64.9 | 33.8 | 1.9e-04 | 128.2 | 118.3 | 11.9 | 0.008 | 1.19 | 1.368 |
| ss_hot_rc_low | ss | 1.4 | 125 | low | 62.8 | 35.3 | 4.8e-05 | 170.9 | 147.1 | 16.7 | 0.034 | 1.27 | 1.409 |
| sf_cold_1v4 | sf | 1.4 | -40 | typical | 75.9 | 32.8 | 1.2e-04 | 154.2 | 137.0 | 15.2 | 0.096 | 1.27 | 3.646 |
| sf_cold_1v8 | sf | 1.8 | -40 | typical | 69.5 | 29.9 | 2.1e-04 | 131.3 | 127.5 | 10.5 | 0.034 | 1.14 | 3.646 |
| fs_cold_1v4 | fs | 1.4 | -40 | typical | 72.2 | 32.8 | 2.2e-04 | 127.3 | 124.6 | 11.9 | 0.017 | 1.14 | 1.214 |
| fs_hot_1v4 | fs | 1.4 | 125 | typical | 68.0 | 34.6 | 1.2e-04 | 172.2 | 156.4 | 19.1 | 0.046 | 1.24 | 1.526 |
| fs_hot_1v8 | fs | 1.8 | 125 | typical | 59.9 | 32.3 | 1.5e-04 | 169.1 | 155.7 | 16.8 | 0.094 | 1.30 | 1.526 |

Every binding row of the three benches holds at every crossing. The least phase margin is 59.9 deg at fs_hot_1v8 (1 mA, 100 pF), the greatest undershoot 177.2 mV at ff_hot_rc_high (10 pF). The stretch row `line_regulation` misses at all of them, worst at sf, -40 C.

On the same schematic, crossings bind six rows more tightly than the eight corners of `signoff/ldo.toml`. The eight corners' figures below are the worst of each row in the sign-off run of CI on the commit that added the slew branch's prediction comparisons, as the README of commit b588be3 records them. Between the commit that added the branch and b588be3 only the dc bench (its confirmed operating points, the bench of the dc run above), the sizer's load-step model and documents changed, so the schematic and the loop and load-step benches of both runs are the same.

| Row | Worst at the ten crossings | Worst at the eight corners | Tighter at |
|---|---|---|---|
| pm | 59.9 deg (fs_hot_1v8) | 61.6 deg (sf_hot_1v8) | a crossing |
| gain_margin | 29.3 dB (ff_cold_rc_high) | 30.1 dB (fs_cold) | a crossing |
| stability (ring ratio) | 2.2e-04 (fs_cold_1v4) | 2.6e-04 (ff_cold) | a corner |
| undershoot | 177.2 mV (ff_hot_rc_high) | 182.4 mV (sf_hot) | a corner |
| overshoot | 171.7 mV (ff_hot_rc_high) | 164.5 mV (ss_hot) | a crossing |
| load_regulation | 22.2 uV/mA (ff_hot_1v4) | 20.1 uV/mA (ff_hot) | a crossing |
| vout | 0.096 % (sf_cold_1v4) | 0.093 % (ff_hot) | a crossing |
| vout_mc | 1.27 % (ss_hot_rc_low), the worst of the two ss crossings at 1.4 V, where the row applies; 1.30 % at fs_hot_1v8, outside the row's ss corner | 1.23 % (ss_hot) | a crossing |

No crossing was added as a corner, because every binding row holds at every one of them; the figures above show that the eight corners do not bound every row. The crossings have not been run after extraction. After extraction, load regulation is largest at sf, -40 C and VIN = 1.4 V, above its figure at any of the eight corners and within its limit; this comes from a run outside the project's recorded runs, and its figures are not quoted here.

The first run of the dc bench on this design, before its operating points were confirmed, read line regulation of 19.5 mV/V at fs_cold_1v4 and 12.3% of output error in mismatch sample 10 there. Both were false operating points of the chained `.op` runs (`runs/ldo/dc_points.md`), and the bench now reads 1.21 mV/V and at most 1.14% there.

Before the branch, a run on attempt 1's A3 spec (first-stage mirrors at L = 0.5 um) failed the gain margin at sf_hot_1v8 (3.6 dB) and fs_hot_1v8 (4.6 dB), both at 1 mA with 10 pF. The mirrors went back to L = 1 um (`runs/ldo/attempts.md`), and sf_hot_1v8, then the tightest crossing, is kept as a corner of `signoff/ldo.toml`.

## Output of the run

The lines below are the rows that `signoff sim` printed for each command. Each run's full output is in `build/crossings` and `build/crossings_dc` of the run, which are not committed.

```
row pm, met on the schematic: 59.9059 deg (at least 45) at fs_hot_1v8 cload=100p iload=1m; 60 values from 59.906 to 109.49
row gain_margin, met on the schematic: 29.3385 dB (at least 6) at ff_cold_rc_high cload=10p iload=10m; 60 values from 29.338 to 64.481
row stability, met on the schematic: 0.000215358 (at most 0.5) at fs_cold_1v4 cload=100p iload=50u; 60 values from 1.2355e-05 to 0.00021536
row undershoot, met on the schematic: 177.25 mV (at most 200) at ff_hot_rc_high cload=10p; 20 values from 126.17 to 177.25
row overshoot, met on the schematic: 171.68 mV (at most 200) at ff_hot_rc_high cload=10p; 20 values from 89.72 to 171.68
row load_regulation, met on the schematic: 22.2298 uV/mA (at most 100) at ff_hot_1v4; 10 values from 10.463 to 22.23
row vout_mc, met on the schematic: 1.30212 % (at most 3) at fs_hot_1v8 sample 25; 300 values from 0.0065763 to 1.3021
row vout, met on the schematic: 0.0960742 % (at most 3) at sf_cold_1v4; 10 values from 0.0075389 to 0.096074
row line_regulation, missed on the schematic: 3.64638 mV/V (at most 1) at sf_cold_1v4; 10 values from 1.2138 to 3.6464, 10 outside
```
