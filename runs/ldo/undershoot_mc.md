# Undershoot over mismatch

Undershoot at 10 pF binds at ss_hot and sf_hot, and the nominal figure must lie at least three standard deviations of its mismatch spread below the 200 mV limit. On commit 956ab82 it did not: twelve samples of the extracted regulator (seed 90317) read 183.1 mV to 209.3 mV at ss_hot (mean 196.5 mV, σ 7.8 mV, 3 of 12 above 200 mV) and 180.4 mV to 206.7 mV at sf_hot (σ 7.8 mV, 2 of 12 above).

## Which devices move it

`runs/ldo/undershoot_mismatch.tcl` puts a source of one standard deviation of the kit's Vt mismatch in series with the gate of one device at a time, up and down, and runs the load-step bench of the schematic at ss_hot with 10 pF. The deviation comes from the kit's Pelgrom coefficient for the device's model and its W and L. On a copy of commit 956ab82 with the branch at 14 unit currents, MBG at one unit and MPS returning one unit (candidate c1 of `runs/ldo/iq_repair.md`), where the nominal read 162.7 mV:

| Device | Model, W x L (um) | σ(Vt) (mV) | Undershoot, +1σ / -1σ (mV) |
|---|---|---|---|
| MRP2 | pfet, 4.82 x 0.5 | 3.77 | -3.67 / +3.59 |
| MRP1 | pfet, 4.82 x 0.5 | 3.77 | +3.44 / -3.51 |
| MRN1 | nfet, 2.06 x 2 | 1.86 | -1.90 / +1.88 |
| every other device | | | 0.28 or less (MSN) |

The root sum of squares was 5.40 mV. MRP1 and MRP2 set the reference's unit current, which every mirror of the regulator copies, and with it the slew branch's idle current, which sets how fast VG falls when the step starts. The pair were drawn at L = 2 um instead of 0.5 um, with their copies MCB1 and MPS, which cuts their σ(Vt) by the square root of the area.

The same run on the drawn design (`tclsh runs/ldo/undershoot_mismatch.tcl -corner ss_hot -jobs 2`), nominal 162.63 mV:

| Device | Model, W x L (um) | σ(Vt) (mV) | Undershoot, +1σ / -1σ (mV) |
|---|---|---|---|
| MRN1 | nfet, 2.06 x 2 | 1.86 | -1.93 / +1.91 |
| MRP2 | pfet, 4.28 x 2 | 2.00 | -1.77 / +1.75 |
| MRP1 | pfet, 4.28 x 2 | 2.00 | +1.67 / -1.68 |
| MSN | nfet, 30.90 x 2 | 0.43 | +0.27 / -0.27 |
| MRN2 | nfet, 16.48 x 2 | 0.59 | +0.21 / -0.21 |
| every other device | | | 0.19 or less (M6) |

The root sum of squares fell to 3.14 mV. The three reference devices still lead with about equal shares. MRN1, already at L = 2 um, leads, and a wider MRN1 would be the next step. The script ran 68 decks in 247 s on two cores.

## Samples after extraction

`signoff sim signoff/ldo.toml loadstep --corner C --at cload=10p --samples 30 --seed 4242 -j 4` on the extracted regulator of commit edfd43a, which drew MRP at L = 2 um, outside CI. The mean, σ and worst sample below were computed from each sample's `undershoot_mv` in its `run.log`, and σ agrees with the one that `signoff sim` printed.

| Corner | Nominal (mV) | Mean (mV) | σ (mV) | Least (mV) | Greatest (mV) | Worst sample | Nominal + 3σ (mV) |
|---|---|---|---|---|---|---|---|
| ss_hot | 181.57 | 181.05 | 3.66 | 173.41 | 191.11 | 42420028 | 192.55 |
| sf_hot | 178.10 | 177.47 | 3.44 | 169.67 | 185.41 | 42420028 | 188.42 |

The nominal figure lies 5.0σ below 200 mV at ss_hot and 6.4σ below at sf_hot, and no sample exceeds 191.2 mV. σ fell from 7.8 mV to 3.7 mV, near the 3.14 mV that the root sum of squares of the schematic's one-at-a-time shifts gives. Four of the thirty samples at ss_hot lie above 185 mV, and the worst is the same sample at both corners.

With 100 pF the nominal undershoot after extraction read 183.8 mV at ss_hot and 180.4 mV at sf_hot in the sign-off run of the two-core CI run of commit 18906ec. Its spread with 100 pF was not sampled; at the σ of 10 pF it would lie 4.4σ below the limit.
