# Crossings of the specification's ranges

The loop and dc benches were run once, outside CI, on the sized schematic at the crossings that the specification's ranges allow beyond its seven corners. The corners are defined in `signoff/ldo_crossings.toml`, which includes `signoff/ldo.toml`, and each bench was run as

    signoff sim signoff/ldo_crossings.toml BENCH --corner CORNER --schematic

for BENCH in loop and dc and every corner below, on the commit that recorded the undershoot attempts. The loop figures are the worst over 50 uA, 1 mA and 10 mA with 10 pF and 100 pF, and `vout_mc` the worst of 30 mismatch samples.

| Corner | Process | VIN (V) | Temperature (C) | R and C | pm (deg) | gain_margin (dB) | ring ratio | load_regulation (uV/mA) | vout (%) | vout_mc (%) | line_regulation (mV/V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_1v4 | ff | 1.4 | 125 | low | 90.0 | 14.0 | 6.6e-5 | 25.1 | 0.036 | 1.23 | 1.775 |
| ff_hot_rc_high | ff | 1.8 | 125 | high | 103.1 | 8.8 | 5.2e-4 | 22.1 | 0.088 | 1.25 | 1.625 |
| ff_cold_rc_high | ff | 1.8 | -40 | high | 104.7 | 12.9 | 2.5e-4 | 13.1 | 0.051 | 1.14 | 1.4 |
| ss_cold_rc_low | ss | 1.4 | -40 | low | 94.4 | 12.6 | 1.6e-4 | 13.1 | 0.008 | 1.18 | 1.375 |
| ss_hot_rc_low | ss | 1.4 | 125 | low | 89.0 | 11.8 | 5.6e-5 | 18.1 | 0.038 | 1.27 | 1.425 |
| sf_hot_1v8 | sf | 1.8 | 125 | typical | 101.5 | 6.2 | 2.4e-4 | 17.1 | 0.068 | 1.27 | 1.425 |
| sf_cold_1v4 | sf | 1.4 | -40 | typical | 95.6 | 13.2 | 1.1e-4 | 11.1 | 0.095 | 1.28 | 3.65 |
| sf_cold_1v8 | sf | 1.8 | -40 | typical | 104.6 | 9.4 | 2.2e-4 | 11.1 | 0.036 | 1.14 | 3.65 |
| fs_cold_1v4 | fs | 1.4 | -40 | typical | 97.3 | 13.8 | 1.9e-4 | 14.1 | 0.027 | 1.14 | 1.225 |
| fs_hot_1v4 | fs | 1.4 | 125 | typical | 91.0 | 12.6 | 2.8e-4 | 22.1 | 0.051 | 1.24 | 1.55 |
| fs_hot_1v8 | fs | 1.8 | 125 | typical | 101.4 | 7.5 | 1.8e-4 | 19.1 | 0.1 | 1.30 | 1.55 |

Every binding row of the two benches holds at every crossing, and the stretch row `line_regulation` misses at all of them, worst at sf, -40 C.

An earlier run on attempt 1's A3 spec (first-stage mirrors at L = 0.5 um) failed the gain margin at sf_hot_1v8 (3.6 dB) and fs_hot_1v8 (4.6 dB), both at 1 mA with 10 pF. The mirrors went back to L = 1 um (`runs/ldo/attempts.md`), and sf_hot_1v8, the tightest crossing, is kept as a corner of `signoff/ldo.toml`, so that every sign-off run holds the block to it.

## Output of the run

Each line below is what `signoff sim` printed, under the command that printed it.

```
== signoff sim signoff/ldo_crossings.toml loop --corner ff_hot_1v4 --schematic
loop ff_hot_1v4 cload=10p iload=50u: gain_db=81.929, pm_deg=105.89, gbw_hz=6.2119e+05, gain_margin_db=15.169, ring_first=0.0081844, ring_second=1.9179e-07, ring_ratio=2.3434e-05
loop ff_hot_1v4 cload=10p iload=1m: gain_db=81.599, pm_deg=105.86, gbw_hz=6.05e+05, gain_margin_db=15.638, ring_first=0.029046, ring_second=2.8897e-07, ring_ratio=9.9486e-06
loop ff_hot_1v4 cload=10p iload=10m: gain_db=66.267, pm_deg=90.151, gbw_hz=4.9936e+05, gain_margin_db=37.42, ring_first=0.024062, ring_second=1.5193e-06, ring_ratio=6.3142e-05
loop ff_hot_1v4 cload=100p iload=50u: gain_db=81.929, pm_deg=92.561, gbw_hz=8.7153e+05, gain_margin_db=27.386, ring_first=0.0048071, ring_second=1.871e-07, ring_ratio=3.8922e-05
loop ff_hot_1v4 cload=100p iload=1m: gain_db=81.599, pm_deg=105.58, gbw_hz=6.1162e+05, gain_margin_db=13.997, ring_first=0.014041, ring_second=2.8627e-07, ring_ratio=2.0389e-05
loop ff_hot_1v4 cload=100p iload=10m: gain_db=66.267, pm_deg=90.041, gbw_hz=5.0032e+05, gain_margin_db=33.302, ring_first=0.023068, ring_second=1.5145e-06, ring_ratio=6.5653e-05
row pm, met on the schematic: 90.041 deg (at least 45) at ff_hot_1v4 cload=100p iload=10m; 6 values from 90.041 to 105.89
row gain_margin, met on the schematic: 13.9968 dB (at least 6) at ff_hot_1v4 cload=100p iload=1m; 6 values from 13.997 to 37.42
row stability, met on the schematic: 6.56531e-05 (at most 0.5) at ff_hot_1v4 cload=100p iload=10m; 6 values from 9.9486e-06 to 6.5653e-05
== signoff sim signoff/ldo_crossings.toml dc --corner ff_hot_1v4 --schematic
dc ff_hot_1v4: vout_error_pct=0.035833, load_reg_uv_ma=25.126, line_reg_mv_v=1.775
dc ff_hot_1v4 mismatch: vout_error_pct=0.015833..1.23(sigma 0.371), load_reg_uv_ma=24.121..26.131(sigma 0.586), line_reg_mv_v=0.95..2.4(sigma 0.384)
row load_regulation, met on the schematic: 25.1256 uV/mA (at most 100) at ff_hot_1v4
row vout_mc, met on the schematic: 1.23 % (at most 3) at ff_hot_1v4 sample 15; 30 values from 0.015833 to 1.23
row vout, met on the schematic: 0.0358333 % (at most 3) at ff_hot_1v4
row line_regulation, missed on the schematic: 1.775 mV/V (at most 1) at ff_hot_1v4
== signoff sim signoff/ldo_crossings.toml loop --corner ff_hot_rc_high --schematic
loop ff_hot_rc_high cload=10p iload=50u: gain_db=82.221, pm_deg=107.52, gbw_hz=4.0444e+05, gain_margin_db=13.463, ring_first=0.0090081, ring_second=1.0766e-06, ring_ratio=0.00011952
loop ff_hot_rc_high cload=10p iload=1m: gain_db=83.885, pm_deg=107.9, gbw_hz=3.9964e+05, gain_margin_db=11.47, ring_first=0.041128, ring_second=1.2896e-06, ring_ratio=3.1356e-05
loop ff_hot_rc_high cload=10p iload=10m: gain_db=84.115, pm_deg=107.6, gbw_hz=3.9829e+05, gain_margin_db=17.716, ring_first=0.11217, ring_second=4.1336e-06, ring_ratio=3.6849e-05
loop ff_hot_rc_high cload=100p iload=50u: gain_db=82.221, pm_deg=103.06, gbw_hz=4.6298e+05, gain_margin_db=27.275, ring_first=0.0041055, ring_second=2.1145e-06, ring_ratio=0.00051503
loop ff_hot_rc_high cload=100p iload=1m: gain_db=83.885, pm_deg=107.74, gbw_hz=4.0215e+05, gain_margin_db=10.712, ring_first=0.017171, ring_second=1.1917e-06, ring_ratio=6.9403e-05
loop ff_hot_rc_high cload=100p iload=10m: gain_db=84.115, pm_deg=107.56, gbw_hz=3.9888e+05, gain_margin_db=8.8461, ring_first=0.088623, ring_second=4.7286e-06, ring_ratio=5.3356e-05
row pm, met on the schematic: 103.055 deg (at least 45) at ff_hot_rc_high cload=100p iload=50u; 6 values from 103.06 to 107.9
row gain_margin, met on the schematic: 8.84607 dB (at least 6) at ff_hot_rc_high cload=100p iload=10m; 6 values from 8.8461 to 27.275
row stability, met on the schematic: 0.000515029 (at most 0.5) at ff_hot_rc_high cload=100p iload=50u; 6 values from 3.1356e-05 to 0.00051503
== signoff sim signoff/ldo_crossings.toml dc --corner ff_hot_rc_high --schematic
dc ff_hot_rc_high: vout_error_pct=0.088333, load_reg_uv_ma=22.111, line_reg_mv_v=1.625
dc ff_hot_rc_high mismatch: vout_error_pct=0.04..1.2525(sigma 0.351), load_reg_uv_ma=21.105..24.121(sigma 0.618), line_reg_mv_v=0.925..2.1(sigma 0.312)
row load_regulation, met on the schematic: 22.1106 uV/mA (at most 100) at ff_hot_rc_high
row vout_mc, met on the schematic: 1.2525 % (at most 3) at ff_hot_rc_high sample 25; 30 values from 0.04 to 1.2525
row vout, met on the schematic: 0.0883333 % (at most 3) at ff_hot_rc_high
row line_regulation, missed on the schematic: 1.625 mV/V (at most 1) at ff_hot_rc_high
== signoff sim signoff/ldo_crossings.toml loop --corner ff_cold_rc_high --schematic
loop ff_cold_rc_high cload=10p iload=50u: gain_db=83.816, pm_deg=105.52, gbw_hz=2.3118e+05, gain_margin_db=14.612, ring_first=0.0083098, ring_second=8.5588e-07, ring_ratio=0.000103
loop ff_cold_rc_high cload=10p iload=1m: gain_db=84.236, pm_deg=105.59, gbw_hz=2.3025e+05, gain_margin_db=17.443, ring_first=0.03081, ring_second=1.2599e-06, ring_ratio=4.0892e-05
loop ff_cold_rc_high cload=10p iload=10m: gain_db=84.341, pm_deg=105.38, gbw_hz=2.2987e+05, gain_margin_db=21.207, ring_first=0.089659, ring_second=4.4594e-06, ring_ratio=4.9738e-05
loop ff_cold_rc_high cload=100p iload=50u: gain_db=83.816, pm_deg=104.73, gbw_hz=2.3891e+05, gain_margin_db=26.004, ring_first=0.0033301, ring_second=8.4575e-07, ring_ratio=0.00025397
loop ff_cold_rc_high cload=100p iload=1m: gain_db=84.236, pm_deg=105.54, gbw_hz=2.307e+05, gain_margin_db=12.878, ring_first=0.01524, ring_second=1.1877e-06, ring_ratio=7.7936e-05
loop ff_cold_rc_high cload=100p iload=10m: gain_db=84.341, pm_deg=105.37, gbw_hz=2.2999e+05, gain_margin_db=13.583, ring_first=0.072386, ring_second=4.7451e-06, ring_ratio=6.5553e-05
row pm, met on the schematic: 104.734 deg (at least 45) at ff_cold_rc_high cload=100p iload=50u; 6 values from 104.73 to 105.59
row gain_margin, met on the schematic: 12.8776 dB (at least 6) at ff_cold_rc_high cload=100p iload=1m; 6 values from 12.878 to 26.004
row stability, met on the schematic: 0.000253969 (at most 0.5) at ff_cold_rc_high cload=100p iload=50u; 6 values from 4.0892e-05 to 0.00025397
== signoff sim signoff/ldo_crossings.toml dc --corner ff_cold_rc_high --schematic
dc ff_cold_rc_high: vout_error_pct=0.050833, load_reg_uv_ma=13.065, line_reg_mv_v=1.4
dc ff_cold_rc_high mismatch: vout_error_pct=0.011667..1.1358(sigma 0.316), load_reg_uv_ma=13.065..14.07(sigma 0.501), line_reg_mv_v=0.95..1.825(sigma 0.22)
row load_regulation, met on the schematic: 13.0653 uV/mA (at most 100) at ff_cold_rc_high
row vout_mc, met on the schematic: 1.13583 % (at most 3) at ff_cold_rc_high sample 25; 30 values from 0.011667 to 1.1358
row vout, met on the schematic: 0.0508333 % (at most 3) at ff_cold_rc_high
row line_regulation, missed on the schematic: 1.4 mV/V (at most 1) at ff_cold_rc_high
== signoff sim signoff/ldo_crossings.toml loop --corner ss_cold_rc_low --schematic
loop ss_cold_rc_low cload=10p iload=50u: gain_db=91.666, pm_deg=104.92, gbw_hz=3.5906e+05, gain_margin_db=14.019, ring_first=0.0086107, ring_second=5.6699e-07, ring_ratio=6.5847e-05
loop ss_cold_rc_low cload=10p iload=1m: gain_db=90.751, pm_deg=104.8, gbw_hz=3.5636e+05, gain_margin_db=14.059, ring_first=0.034806, ring_second=9.1592e-07, ring_ratio=2.6315e-05
loop ss_cold_rc_low cload=10p iload=10m: gain_db=64.484, pm_deg=94.464, gbw_hz=3.1302e+05, gain_margin_db=34.955, ring_first=0.028488, ring_second=4.2498e-06, ring_ratio=0.00014918
loop ss_cold_rc_low cload=100p iload=50u: gain_db=91.666, pm_deg=103.81, gbw_hz=3.7996e+05, gain_margin_db=25.459, ring_first=0.0039726, ring_second=5.5723e-07, ring_ratio=0.00014027
loop ss_cold_rc_low cload=100p iload=1m: gain_db=90.751, pm_deg=104.73, gbw_hz=3.5757e+05, gain_margin_db=12.568, ring_first=0.015926, ring_second=8.3752e-07, ring_ratio=5.2587e-05
loop ss_cold_rc_low cload=100p iload=10m: gain_db=64.484, pm_deg=94.412, gbw_hz=3.1336e+05, gain_margin_db=32.065, ring_first=0.026856, ring_second=4.2681e-06, ring_ratio=0.00015893
row pm, met on the schematic: 94.4115 deg (at least 45) at ss_cold_rc_low cload=100p iload=10m; 6 values from 94.412 to 104.92
row gain_margin, met on the schematic: 12.5678 dB (at least 6) at ss_cold_rc_low cload=100p iload=1m; 6 values from 12.568 to 34.955
row stability, met on the schematic: 0.000158925 (at most 0.5) at ss_cold_rc_low cload=100p iload=10m; 6 values from 2.6315e-05 to 0.00015893
== signoff sim signoff/ldo_crossings.toml dc --corner ss_cold_rc_low --schematic
dc ss_cold_rc_low: vout_error_pct=0.0075, load_reg_uv_ma=13.065, line_reg_mv_v=1.375
dc ss_cold_rc_low mismatch: vout_error_pct=0.0475..1.1842(sigma 0.337), load_reg_uv_ma=-22.111..15.075(sigma 6.56), line_reg_mv_v=0.75..1.975(sigma 0.307)
row load_regulation, met on the schematic: 13.0653 uV/mA (at most 100) at ss_cold_rc_low
row vout_mc, met on the schematic: 1.18417 % (at most 3) at ss_cold_rc_low sample 15; 30 values from 0.0475 to 1.1842
row vout, met on the schematic: 0.0075 % (at most 3) at ss_cold_rc_low
row line_regulation, missed on the schematic: 1.375 mV/V (at most 1) at ss_cold_rc_low
== signoff sim signoff/ldo_crossings.toml loop --corner ss_hot_rc_low --schematic
loop ss_hot_rc_low cload=10p iload=50u: gain_db=90.572, pm_deg=106.97, gbw_hz=6.1871e+05, gain_margin_db=13.765, ring_first=0.0088178, ring_second=1.5009e-07, ring_ratio=1.7021e-05
loop ss_hot_rc_low cload=10p iload=1m: gain_db=88.986, pm_deg=106.84, gbw_hz=6.0332e+05, gain_margin_db=11.837, ring_first=0.037124, ring_second=2.0036e-07, ring_ratio=5.3971e-06
loop ss_hot_rc_low cload=10p iload=10m: gain_db=67.514, pm_deg=89.126, gbw_hz=4.9033e+05, gain_margin_db=38.005, ring_first=0.023773, ring_second=1.279e-06, ring_ratio=5.3802e-05
loop ss_hot_rc_low cload=100p iload=50u: gain_db=90.572, pm_deg=96.429, gbw_hz=8.6237e+05, gain_margin_db=26.782, ring_first=0.004715, ring_second=1.4693e-07, ring_ratio=3.1164e-05
loop ss_hot_rc_low cload=100p iload=1m: gain_db=88.986, pm_deg=106.63, gbw_hz=6.0964e+05, gain_margin_db=12.178, ring_first=0.015616, ring_second=2.0406e-07, ring_ratio=1.3067e-05
loop ss_hot_rc_low cload=100p iload=10m: gain_db=67.514, pm_deg=89.016, gbw_hz=4.9125e+05, gain_margin_db=33.977, ring_first=0.022868, ring_second=1.2736e-06, ring_ratio=5.5695e-05
row pm, met on the schematic: 89.0159 deg (at least 45) at ss_hot_rc_low cload=100p iload=10m; 6 values from 89.016 to 106.97
row gain_margin, met on the schematic: 11.8373 dB (at least 6) at ss_hot_rc_low cload=10p iload=1m; 6 values from 11.837 to 38.005
row stability, met on the schematic: 5.56948e-05 (at most 0.5) at ss_hot_rc_low cload=100p iload=10m; 6 values from 5.3971e-06 to 5.5695e-05
== signoff sim signoff/ldo_crossings.toml dc --corner ss_hot_rc_low --schematic
dc ss_hot_rc_low: vout_error_pct=0.0375, load_reg_uv_ma=18.09, line_reg_mv_v=1.425
dc ss_hot_rc_low mismatch: vout_error_pct=0.026667..1.2733(sigma 0.394), load_reg_uv_ma=17.085..19.096(sigma 0.566), line_reg_mv_v=0.475..2.125(sigma 0.439)
row load_regulation, met on the schematic: 18.0905 uV/mA (at most 100) at ss_hot_rc_low
row vout_mc, met on the schematic: 1.27333 % (at most 3) at ss_hot_rc_low sample 25; 30 values from 0.026667 to 1.2733
row vout, met on the schematic: 0.0375 % (at most 3) at ss_hot_rc_low
row line_regulation, missed on the schematic: 1.425 mV/V (at most 1) at ss_hot_rc_low
== signoff sim signoff/ldo_crossings.toml loop --corner sf_hot_1v8 --schematic
loop sf_hot_1v8 cload=10p iload=50u: gain_db=88.196, pm_deg=107.46, gbw_hz=4.9589e+05, gain_margin_db=13.05, ring_first=0.0094025, ring_second=1.0201e-06, ring_ratio=0.00010849
loop sf_hot_1v8 cload=10p iload=1m: gain_db=89.023, pm_deg=107.87, gbw_hz=4.8771e+05, gain_margin_db=6.2372, ring_first=0.048764, ring_second=1.6183e-06, ring_ratio=3.3187e-05
loop sf_hot_1v8 cload=10p iload=10m: gain_db=87.938, pm_deg=107.41, gbw_hz=4.8512e+05, gain_margin_db=15.282, ring_first=0.11649, ring_second=4.558e-06, ring_ratio=3.9127e-05
loop sf_hot_1v8 cload=100p iload=50u: gain_db=88.196, pm_deg=101.49, gbw_hz=6.0704e+05, gain_margin_db=27.195, ring_first=0.0045053, ring_second=1.059e-06, ring_ratio=0.00023505
loop sf_hot_1v8 cload=100p iload=1m: gain_db=89.023, pm_deg=107.7, gbw_hz=4.9159e+05, gain_margin_db=9.6352, ring_first=0.01825, ring_second=1.1885e-06, ring_ratio=6.5122e-05
loop sf_hot_1v8 cload=100p iload=10m: gain_db=87.938, pm_deg=107.37, gbw_hz=4.8602e+05, gain_margin_db=6.2649, ring_first=0.093103, ring_second=5.8791e-06, ring_ratio=6.3146e-05
row pm, met on the schematic: 101.491 deg (at least 45) at sf_hot_1v8 cload=100p iload=50u; 6 values from 101.49 to 107.87
row gain_margin, met on the schematic: 6.23722 dB (at least 6) at sf_hot_1v8 cload=10p iload=1m; 6 values from 6.2372 to 27.195
row stability, met on the schematic: 0.000235047 (at most 0.5) at sf_hot_1v8 cload=100p iload=50u; 6 values from 3.3187e-05 to 0.00023505
== signoff sim signoff/ldo_crossings.toml dc --corner sf_hot_1v8 --schematic
dc sf_hot_1v8: vout_error_pct=0.068333, load_reg_uv_ma=17.085, line_reg_mv_v=1.425
dc sf_hot_1v8 mismatch: vout_error_pct=0.0091667..1.2667(sigma 0.373), load_reg_uv_ma=17.085..18.09(sigma 0.432), line_reg_mv_v=0.65..2(sigma 0.36)
row load_regulation, met on the schematic: 17.0854 uV/mA (at most 100) at sf_hot_1v8
row vout_mc, met on the schematic: 1.26667 % (at most 3) at sf_hot_1v8 sample 25; 30 values from 0.0091667 to 1.2667
row vout, met on the schematic: 0.0683333 % (at most 3) at sf_hot_1v8
row line_regulation, missed on the schematic: 1.425 mV/V (at most 1) at sf_hot_1v8
== signoff sim signoff/ldo_crossings.toml loop --corner sf_cold_1v4 --schematic
loop sf_cold_1v4 cload=10p iload=50u: gain_db=87.465, pm_deg=104.93, gbw_hz=2.491e+05, gain_margin_db=14.661, ring_first=0.0095905, ring_second=4.9596e-07, ring_ratio=5.1713e-05
loop sf_cold_1v4 cload=10p iload=1m: gain_db=86.824, pm_deg=104.76, gbw_hz=2.4743e+05, gain_margin_db=16.296, ring_first=0.032918, ring_second=7.4373e-07, ring_ratio=2.2593e-05
loop sf_cold_1v4 cload=10p iload=10m: gain_db=58.817, pm_deg=95.615, gbw_hz=2.0796e+05, gain_margin_db=35.084, ring_first=0.030823, ring_second=3.1289e-06, ring_ratio=0.00010151
loop sf_cold_1v4 cload=100p iload=50u: gain_db=87.465, pm_deg=104.14, gbw_hz=2.595e+05, gain_margin_db=27.06, ring_first=0.0043571, ring_second=4.8862e-07, ring_ratio=0.00011215
loop sf_cold_1v4 cload=100p iload=1m: gain_db=86.824, pm_deg=104.71, gbw_hz=2.4804e+05, gain_margin_db=13.21, ring_first=0.017766, ring_second=7.0047e-07, ring_ratio=3.9427e-05
loop sf_cold_1v4 cload=100p iload=10m: gain_db=58.817, pm_deg=95.573, gbw_hz=2.081e+05, gain_margin_db=32.619, ring_first=0.029017, ring_second=3.1421e-06, ring_ratio=0.00010829
row pm, met on the schematic: 95.5729 deg (at least 45) at sf_cold_1v4 cload=100p iload=10m; 6 values from 95.573 to 104.93
row gain_margin, met on the schematic: 13.2103 dB (at least 6) at sf_cold_1v4 cload=100p iload=1m; 6 values from 13.21 to 35.084
row stability, met on the schematic: 0.000112145 (at most 0.5) at sf_cold_1v4 cload=100p iload=50u; 6 values from 2.2593e-05 to 0.00011215
== signoff sim signoff/ldo_crossings.toml dc --corner sf_cold_1v4 --schematic
dc sf_cold_1v4: vout_error_pct=0.095, load_reg_uv_ma=11.055, line_reg_mv_v=3.65
dc sf_cold_1v4 mismatch: vout_error_pct=0.010833..1.2758(sigma 0.369), load_reg_uv_ma=10.05..22.111(sigma 2.37), line_reg_mv_v=1.85..7.325(sigma 1.11)
row load_regulation, met on the schematic: 11.0553 uV/mA (at most 100) at sf_cold_1v4
row vout_mc, met on the schematic: 1.27583 % (at most 3) at sf_cold_1v4 sample 15; 30 values from 0.010833 to 1.2758
row vout, met on the schematic: 0.095 % (at most 3) at sf_cold_1v4
row line_regulation, missed on the schematic: 3.65 mV/V (at most 1) at sf_cold_1v4
== signoff sim signoff/ldo_crossings.toml loop --corner sf_cold_1v8 --schematic
loop sf_cold_1v8 cload=10p iload=50u: gain_db=88.986, pm_deg=105.47, gbw_hz=2.8364e+05, gain_margin_db=13.269, ring_first=0.0093099, ring_second=8.4678e-07, ring_ratio=9.0955e-05
loop sf_cold_1v8 cload=10p iload=1m: gain_db=89.27, pm_deg=105.55, gbw_hz=2.8215e+05, gain_margin_db=11.511, ring_first=0.037421, ring_second=1.3525e-06, ring_ratio=3.6143e-05
loop sf_cold_1v8 cload=10p iload=10m: gain_db=88.236, pm_deg=105.2, gbw_hz=2.8134e+05, gain_margin_db=18.125, ring_first=0.10537, ring_second=4.9251e-06, ring_ratio=4.674e-05
loop sf_cold_1v8 cload=100p iload=50u: gain_db=88.986, pm_deg=104.56, gbw_hz=2.9635e+05, gain_margin_db=26.03, ring_first=0.0037953, ring_second=8.3386e-07, ring_ratio=0.00021971
loop sf_cold_1v8 cload=100p iload=1m: gain_db=89.27, pm_deg=105.5, gbw_hz=2.8286e+05, gain_margin_db=10.337, ring_first=0.017837, ring_second=1.1669e-06, ring_ratio=6.542e-05
loop sf_cold_1v8 cload=100p iload=10m: gain_db=88.236, pm_deg=105.19, gbw_hz=2.8154e+05, gain_margin_db=9.4071, ring_first=0.091137, ring_second=5.6958e-06, ring_ratio=6.2497e-05
row pm, met on the schematic: 104.564 deg (at least 45) at sf_cold_1v8 cload=100p iload=50u; 6 values from 104.56 to 105.55
row gain_margin, met on the schematic: 9.40713 dB (at least 6) at sf_cold_1v8 cload=100p iload=10m; 6 values from 9.4071 to 26.03
row stability, met on the schematic: 0.00021971 (at most 0.5) at sf_cold_1v8 cload=100p iload=50u; 6 values from 3.6143e-05 to 0.00021971
== signoff sim signoff/ldo_crossings.toml dc --corner sf_cold_1v8 --schematic
dc sf_cold_1v8: vout_error_pct=0.035833, load_reg_uv_ma=11.055, line_reg_mv_v=3.65
dc sf_cold_1v8 mismatch: vout_error_pct=0.06..1.1383(sigma 0.322), load_reg_uv_ma=10.05..16.08(sigma 1.09), line_reg_mv_v=1.85..7.325(sigma 1.11)
row load_regulation, met on the schematic: 11.0553 uV/mA (at most 100) at sf_cold_1v8
row vout_mc, met on the schematic: 1.13833 % (at most 3) at sf_cold_1v8 sample 25; 30 values from 0.06 to 1.1383
row vout, met on the schematic: 0.0358333 % (at most 3) at sf_cold_1v8
row line_regulation, missed on the schematic: 3.65 mV/V (at most 1) at sf_cold_1v8
== signoff sim signoff/ldo_crossings.toml loop --corner fs_cold_1v4 --schematic
loop fs_cold_1v4 cload=10p iload=50u: gain_db=87.626, pm_deg=105.27, gbw_hz=2.8258e+05, gain_margin_db=14.672, ring_first=0.008175, ring_second=6.9439e-07, ring_ratio=8.4941e-05
loop fs_cold_1v4 cload=10p iload=1m: gain_db=87.101, pm_deg=105.16, gbw_hz=2.8085e+05, gain_margin_db=17.895, ring_first=0.029607, ring_second=1.0606e-06, ring_ratio=3.5821e-05
loop fs_cold_1v4 cload=10p iload=10m: gain_db=71.86, pm_deg=97.301, gbw_hz=2.6173e+05, gain_margin_db=34.246, ring_first=0.028661, ring_second=4.7813e-06, ring_ratio=0.00016682
loop fs_cold_1v4 cload=100p iload=50u: gain_db=87.626, pm_deg=104.38, gbw_hz=2.9444e+05, gain_margin_db=25.994, ring_first=0.0035788, ring_second=6.8536e-07, ring_ratio=0.00019151
loop fs_cold_1v4 cload=100p iload=1m: gain_db=87.101, pm_deg=105.11, gbw_hz=2.8157e+05, gain_margin_db=13.804, ring_first=0.014892, ring_second=1.004e-06, ring_ratio=6.742e-05
loop fs_cold_1v4 cload=100p iload=10m: gain_db=71.86, pm_deg=97.272, gbw_hz=2.6193e+05, gain_margin_db=31.181, ring_first=0.027264, ring_second=4.7897e-06, ring_ratio=0.00017568
row pm, met on the schematic: 97.272 deg (at least 45) at fs_cold_1v4 cload=100p iload=10m; 6 values from 97.272 to 105.27
row gain_margin, met on the schematic: 13.8042 dB (at least 6) at fs_cold_1v4 cload=100p iload=1m; 6 values from 13.804 to 34.246
row stability, met on the schematic: 0.000191506 (at most 0.5) at fs_cold_1v4 cload=100p iload=50u; 6 values from 3.5821e-05 to 0.00019151
== signoff sim signoff/ldo_crossings.toml dc --corner fs_cold_1v4 --schematic
dc fs_cold_1v4: vout_error_pct=0.026667, load_reg_uv_ma=14.07, line_reg_mv_v=1.225
dc fs_cold_1v4 mismatch: vout_error_pct=0.054167..1.1367(sigma 0.324), load_reg_uv_ma=13.065..15.075(sigma 0.538), line_reg_mv_v=0.6..445.3(sigma 81.8)
row load_regulation, met on the schematic: 14.0704 uV/mA (at most 100) at fs_cold_1v4
row vout_mc, met on the schematic: 1.13667 % (at most 3) at fs_cold_1v4 sample 15; 30 values from 0.054167 to 1.1367
row vout, met on the schematic: 0.0266667 % (at most 3) at fs_cold_1v4
row line_regulation, missed on the schematic: 1.225 mV/V (at most 1) at fs_cold_1v4
== signoff sim signoff/ldo_crossings.toml loop --corner fs_hot_1v4 --schematic
loop fs_hot_1v4 cload=10p iload=50u: gain_db=86.481, pm_deg=107.38, gbw_hz=4.8991e+05, gain_margin_db=13.709, ring_first=0.00878, ring_second=1.0951e-06, ring_ratio=0.00012473
loop fs_hot_1v4 cload=10p iload=1m: gain_db=85.564, pm_deg=107.17, gbw_hz=4.7976e+05, gain_margin_db=14.483, ring_first=0.034063, ring_second=1.2945e-06, ring_ratio=3.8002e-05
loop fs_hot_1v4 cload=10p iload=10m: gain_db=67.174, pm_deg=91.114, gbw_hz=3.9435e+05, gain_margin_db=37.917, ring_first=0.023437, ring_second=1.3854e-06, ring_ratio=5.9112e-05
loop fs_hot_1v4 cload=100p iload=50u: gain_db=86.481, pm_deg=101.64, gbw_hz=5.926e+05, gain_margin_db=27.245, ring_first=0.0043897, ring_second=1.2191e-06, ring_ratio=0.00027772
loop fs_hot_1v4 cload=100p iload=1m: gain_db=85.564, pm_deg=106.98, gbw_hz=4.836e+05, gain_margin_db=12.584, ring_first=0.015433, ring_second=1.2805e-06, ring_ratio=8.297e-05
loop fs_hot_1v4 cload=100p iload=10m: gain_db=67.174, pm_deg=91.032, gbw_hz=3.9492e+05, gain_margin_db=34.008, ring_first=0.022724, ring_second=1.3825e-06, ring_ratio=6.0837e-05
row pm, met on the schematic: 91.0322 deg (at least 45) at fs_hot_1v4 cload=100p iload=10m; 6 values from 91.032 to 107.38
row gain_margin, met on the schematic: 12.5835 dB (at least 6) at fs_hot_1v4 cload=100p iload=1m; 6 values from 12.584 to 37.917
row stability, met on the schematic: 0.000277723 (at most 0.5) at fs_hot_1v4 cload=100p iload=50u; 6 values from 3.8002e-05 to 0.00027772
== signoff sim signoff/ldo_crossings.toml dc --corner fs_hot_1v4 --schematic
dc fs_hot_1v4: vout_error_pct=0.050833, load_reg_uv_ma=22.111, line_reg_mv_v=1.55
dc fs_hot_1v4 mismatch: vout_error_pct=0.0175..1.2425(sigma 0.369), load_reg_uv_ma=20.101..22.111(sigma 0.559), line_reg_mv_v=0.9..2.1(sigma 0.348)
row load_regulation, met on the schematic: 22.1106 uV/mA (at most 100) at fs_hot_1v4
row vout_mc, met on the schematic: 1.2425 % (at most 3) at fs_hot_1v4 sample 25; 30 values from 0.0175 to 1.2425
row vout, met on the schematic: 0.0508333 % (at most 3) at fs_hot_1v4
row line_regulation, missed on the schematic: 1.55 mV/V (at most 1) at fs_hot_1v4
== signoff sim signoff/ldo_crossings.toml loop --corner fs_hot_1v8 --schematic
loop fs_hot_1v8 cload=10p iload=50u: gain_db=87.263, pm_deg=107.79, gbw_hz=5.2996e+05, gain_margin_db=12.885, ring_first=0.0086821, ring_second=7.4063e-07, ring_ratio=8.5305e-05
loop fs_hot_1v8 cload=10p iload=1m: gain_db=88.776, pm_deg=108.2, gbw_hz=5.2148e+05, gain_margin_db=7.9558, ring_first=0.04423, ring_second=1.1186e-06, ring_ratio=2.529e-05
loop fs_hot_1v8 cload=10p iload=10m: gain_db=88.002, pm_deg=107.75, gbw_hz=5.1891e+05, gain_margin_db=16.076, ring_first=0.10971, ring_second=3.4327e-06, ring_ratio=3.1288e-05
loop fs_hot_1v8 cload=100p iload=50u: gain_db=87.263, pm_deg=101.38, gbw_hz=6.4655e+05, gain_margin_db=26.748, ring_first=0.0040642, ring_second=7.2466e-07, ring_ratio=0.0001783
loop fs_hot_1v8 cload=100p iload=1m: gain_db=88.776, pm_deg=108.02, gbw_hz=5.2575e+05, gain_margin_db=9.9243, ring_first=0.016696, ring_second=8.8537e-07, ring_ratio=5.3029e-05
loop fs_hot_1v8 cload=100p iload=10m: gain_db=88.002, pm_deg=107.7, gbw_hz=5.1989e+05, gain_margin_db=7.4864, ring_first=0.086748, ring_second=4.0274e-06, ring_ratio=4.6427e-05
row pm, met on the schematic: 101.375 deg (at least 45) at fs_hot_1v8 cload=100p iload=50u; 6 values from 101.38 to 108.2
row gain_margin, met on the schematic: 7.48645 dB (at least 6) at fs_hot_1v8 cload=100p iload=10m; 6 values from 7.4864 to 26.748
row stability, met on the schematic: 0.000178304 (at most 0.5) at fs_hot_1v8 cload=100p iload=50u; 6 values from 2.529e-05 to 0.0001783
== signoff sim signoff/ldo_crossings.toml dc --corner fs_hot_1v8 --schematic
dc fs_hot_1v8: vout_error_pct=0.1, load_reg_uv_ma=19.096, line_reg_mv_v=1.55
dc fs_hot_1v8 mismatch: vout_error_pct=0.023333..1.3033(sigma 0.371), load_reg_uv_ma=-33.166..20.101(sigma 9.49), line_reg_mv_v=0.9..2.1(sigma 0.348)
row load_regulation, met on the schematic: 19.0955 uV/mA (at most 100) at fs_hot_1v8
row vout_mc, met on the schematic: 1.30333 % (at most 3) at fs_hot_1v8 sample 25; 30 values from 0.023333 to 1.3033
row vout, met on the schematic: 0.1 % (at most 3) at fs_hot_1v8
row line_regulation, missed on the schematic: 1.55 mV/V (at most 1) at fs_hot_1v8
```
