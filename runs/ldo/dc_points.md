# Operating points of the dc bench

The dc bench was run with `signoff sim signoff/ldo.toml dc --corner CORNER --schematic --samples 100 --seed 4817 -j 2` at ss_cold, ss_hot and fs_cold, once with the chained ops of commit c45a3b5 and once with the bench that solves each point after a reset and confirms it with a load kick.

Every point of every sample was also solved on its own, in a fresh ngspice run of the sample's deck with a single op at that point, reltol 1e-6 and no transient fallback. At ss_cold and ss_hot each point was solved a third way, by a 200 us transient that ramps VIN from 0 V in 10 us and the load from 20 us to 120 us, read at 200 us. The fresh op and the ramp agreed within 0.2 uV at all 1212 points, and no ramp moved more than 0.52 uV over its last 20 us. At fs_cold the ramp was run on two of the false points and agreed with the fresh op there too. A point counts as false when the bench's VOUT differs from the fresh op by more than 1 mV.

| Corner | Bench | Samples with a false point | Samples with a point more than 0.1 mV off | Worst difference (mV) | load_reg_uv_ma over the samples | line_reg_mv_v over the samples |
|---|---|---|---|---|---|---|
| ss_cold | chained | 1 | 1 | 55.7 | 7.04 to 19.10 | 0.60 to 138.0 |
| ss_cold | confirmed | 0 | 0 | 0.005 | 12.74 to 14.57 | 0.62 to 2.14 |
| ss_hot | chained | 0 | 4 | 0.91 | 5.03 to 93.47 | 0.53 to 3.45 |
| ss_hot | confirmed | 0 | 0 | 0.005 | 17.72 to 19.18 | 0.54 to 2.33 |
| fs_cold | chained | 13 | 14 | 386.2 | 11.06 to 13.07 | 0.63 to 966.5 |
| fs_cold | confirmed | 0 | 0 | 0.005 | 11.34 to 12.51 | 0.57 to 2.18 |

The 0.005 mV left after the change is the six digits that the bench prints. Every run of the confirmed bench printed its figures; none failed its check.

Sample 48170054 at ss_cold is the case kept in `tests/cases/dc_points/`. Its sixth chained op, at 1.8 V and 10 mA, failed its source stepping, and ngspice handed back the state after its 10 us transient fallback as the operating point: 1.131 V where the fresh op and the ramp read 1.1868 V. The false points at fs_cold came the same way, in 13 samples at 1.4 V and 50 uA, the fourth op of the chain, and in one of them also at 1.4 V and 10 mA, the third. They lay 1.8 mV to 386 mV off.

The ss_hot misses came from Newton stopping short at the default reltol of 1e-3. Sample 48170016 read 0.75 mV high at 1.4 V and 50 uA on its first op, which starts from the netlist as a fresh op does; at reltol 1e-4 and tighter the same op lands within 6 uV of the true point. Sample 48170078 read 0.91 mV off at 1.8 V and 10 mA at the end of the chain. The chained bench with reltol at 1e-6 reads the true point in both 48170078 and 48170054.

On the nominal deck of every corner of `signoff/ldo.toml`, the kick moved VOUT by 2.3 mV to 13.6 mV and VOUT came back within 0.5 uV of the op. One nominal run at ss_cold on one core took 0.35 s of ngspice before the change and 1.1 s to 1.3 s after it, and `signoff sim` of that run took 0.9 s and 1.7 s.

The kick transient steps at 0.1 us, and trapezoidal steps much longer than the growth time of an unstable point hide it. A bistable stand-in whose middle point grew with a time constant of 0.26 ns came back within 0.1 uV and passed the check. The stand-in kept in the tests grows in about 2 us and fails it.
