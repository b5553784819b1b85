# Undershoot attempt 2: a class-B pull-down booster into VG

All figures come from the load-step bench of `signoff/ldo.toml` (the same deck, run directly in ngspice for the sweeps, and through `signoff run signoff/ldo.toml --only spec` for the chosen netlist). The regulator was the schematic netlist `build/ldo/ldo.spice` of the original spec (before attempt 1) with the booster devices appended inside `.subckt ldo`, in a scratch copy of the project whose `signoff/ldo.toml` pointed the `ldo` cell at that netlist. The scratch netlists are not committed. Undershoot and overshoot are in mV, "10p" and "100p" the load capacitance.

## Starting point

| Corner | Undershoot 10p | Undershoot 100p | Overshoot 10p | Overshoot 100p |
|---|---|---|---|---|
| tt | 350.3 | 299.1 | 185.5 | 145.8 |
| ss_hot | 412.3 | 344.3 | 190.0 | 177.9 |
| ss_cold | 315.7 | 278.4 | 167.9 | 143.8 |
| ff_hot | 370.6 | 319.1 | 203.3 | 152.1 |
| ff_cold | 276.1 | 242.5 | 147.3 | 117.1 |
| sf_hot | 404.4 | 343.4 | 187.4 | 171.5 |
| fs_cold | 286.0 | 246.1 | 153.4 | 122.3 |

## What the waveforms show

The undershoot at 10 pF forms within the first 14 ns of the edge, while the load has only reached about 0.7 mA. At 10 pF, VOUT falls at 45 mV/ns for every 0.45 mA that MP lags the load. With no response at all, the 200 mV row is reached 9 ns after the edge starts. At ss_hot the baseline has VOUT at 0.79 V 14 ns into the edge, while VG has moved by only 20 mV. MP's current then jumps to 2 mA to 4 mA, VOUT rebounds to 1.27 V, and the pair rings with a period of about 18 ns (10 pF) to 40 ns (100 pF) for the whole 200 ns ramp. This is a large-signal relaxation ring: M12 and the pull-up through M5 to M7 are both exponential in the VOUT error. At 100 pF the deepest point is a later trough of that ring (40 ns to 200 ns into the edge), not the first dip.

The 10 mA to 50 uA step leaves a second undershoot of up to 184 mV at ss_hot with 100 pF (VOUT at 1.016 V 1 us after the step, with VG at VIN). The baseline already has this dip, and it is the situation in which the study's booster locked into its limit cycle. Any booster with a dead band below about 180 mV fires there.

## Attempt 1: VOUT-referenced nMOS common-gate comparator

Added devices:

| Device | Drain | Gate | Source | Size (W/L um, nf) | Role |
|---|---|---|---|---|---|
| MBPr | VBB | VBP | VIN | 4.82/0.5, 1 | bias current into the replica, copy of MRP2 |
| MBCr | VBB | VBB | SNS | 1/1, 1 | nMOS diode on VOUT that sets VBB = VOUT + VGS |
| CBB | VBB | GND | | MIM 30 x 30 | holds VBB while VOUT moves fast |
| MBC | XB | VBB | SNS | 1/1, 1 | common-gate sensor: its current grows when VOUT falls |
| MBPx | XB | VBP | VIN | 14.46/0.5, 3 | fixed current, three times the sensor's, keeps XB high at rest |
| MBI | WB | XB | VIN | 1/0.15, 1 | inverter pMOS, turns on when XB falls |
| MBW | WB | VBN | GND | 2.06/2, 1 | holds WB low at rest |
| MBB | VG | WB | GND | 1/0.5, 1 | pull-down switch on VG |

Why: a common-gate nMOS on VOUT gives a current that grows without limit as VOUT falls, so XB would flip within a few ns, with a dead band of n·Vt·ln 3.

Result: no change at any corner tried (ss_hot 412.4 / 344.4, ff_cold 275.8 / 242.5). VBB needs VOUT plus an nMOS VGS, about 1.6 V, which is above VIN at 1.4 V. VBB sits at VIN, and the sensor never turns on. This form needs more than 1.8 V of supply and was dropped.

## Attempt 2: AC-coupled pMOS current comparator driving an nMOS switch

Added devices (first sizing, `a2`):

| Device | Drain | Gate | Source | Size (W/L um, nf) | Role |
|---|---|---|---|---|---|
| CC | SNS | GP | | MIM 22 x 22 (about 1 pF) | couples a fall of VOUT onto GP |
| MGr | GP | GP | VIN | 2/0.5, 1 | pMOS diode that biases GP; with CC it sets a high-pass of roughly 300 ns |
| MGS | GP | VBN | GND | 2.06/2, 1 | bias sink, copy of MRN1 (about 165 nA at tt) |
| MG | XB | GP | VIN | 2/0.5, 1 | mirror of MGr, idles at 165 nA, grows exponentially when GP falls |
| MXS | XB | VBN | GND | 6.18/2, 3 | fixed sink of three units, holds XB at ground at rest (dead band) |
| MB | VG | XB | GND | 1/0.5, 1 | pull-down switch on VG |

Why: a pMOS with its source on VIN and its gate coupled to VOUT has no headroom problem at 1.4 V. The current of MG grows exponentially, so XB flips quickly once MG's current exceeds MXS's. MB idles below 1 nA, so the loop sees no added gm.

| Variant | Change | ss_hot 10p / 100p | ff_cold 10p / 100p | Other corners |
|---|---|---|---|---|
| a2 | as above | 345.9 / 323.5 | 256.2 / 427.6 | worst 455.3 at ff_hot 100p; ff_hot 393.2 / 455.3, fs_cold 268.2 / 422.2 |
| v1 | MB 0.42/1 | 370.6 / 372.1 | 292.6 / 357.4 | not run |
| v2 | MB 0.42/0.5 | 362.8 / 355.2 | 310.2 / 390.5 | not run |
| v4 | CC 12 x 12 (about 0.3 pF) | 384.6 / 368.8 | 310.0 / 435.5 | not run |
| v6 | four times the bias in MGS and MXS (MXS 12.36/2, 6), MB 0.42/0.5 | 357.6 / 349.4 | 336.3 / 423.4 | not run |

Result: the switch helps at 10 pF at the hot corners, but it makes every 100 pF case worse, up to 455 mV. At ff_cold with 100 pF VOUT rings between 0.93 V and 1.76 V during the ramp. MB turns fully on, XB is released only at the rate at which MXS discharges it, and VG is pulled far below its 10 mA level. The ramp-phase ring described above then grows. No limit cycle remained after the 10 mA to 50 uA step (overshoot and the fall settling as in the baseline), but the undershoot row got worse.

## Attempt 3: AC-coupled pMOS mirror, current dead band, proportional nMOS mirror into VG

The sensor of attempt 2 is kept, and the switch is replaced by a current mirror, so that the pull-down is proportional to the excess current rather than all or nothing.

| Device | Drain | Gate | Source | Size (W/L um, nf) | Role |
|---|---|---|---|---|---|
| CC | SNS | GP | | MIM 22 x 22 (about 1 pF) | couples a fall of VOUT onto GP |
| MGr | GP | GP | VIN | 2/0.5, 1 | pMOS diode that biases GP |
| MGS | GP | VBN | GND | 2.06/2, 1 | bias sink, one unit (about 165 nA at tt) |
| MG | XB | GP | VIN | 4/0.5, 2 | twice MGr: idles at two units and grows exponentially when GP falls |
| MXS | XB | VBN | GND | 8.24/2, 4 | sink of four units: takes MG's current first (dead band of n·Vt·ln 2, about 30 mV cold to 45 mV hot) |
| MXd | XB | XB | GND | 1/0.5, 1 | nMOS diode that takes only the excess of MG over MXS |
| MB | VG | XB | GND | W/0.5 | mirror of MXd into VG, W/1 times the excess |

| Variant | MB | Worst undershoot over the seven corners | Notes |
|---|---|---|---|
| a3_30 | 30/0.5, 6 | ss_hot 392.6 / 313.2, ff_cold 292.5 / 337.2 | 100 pF worse at ff_cold |
| a3_10 | 10/0.5, 2 | 410.0 (ff_hot 100p) | better at hot 10 pF (ss_hot 338.6, sf_hot 321.1), worse at every 100 pF case |
| v5 | 20/0.5, 4, with four times the bias (MGS 8.24/2, 4; MG 2/0.5, 1; MXS 12.36/2, 6) | ss_hot 367.3 / 358.0, ff_cold 350.8 / 402.3 | more bias made it worse |
| a3_5 | 5/0.5, 1 | 384.4 (ff_hot 10p) | chosen |

With `a3_5` in `boost/ldo.spice`, `signoff run signoff/ldo.toml --only spec` gave the following.

| Corner | Undershoot 10p | Undershoot 100p | Overshoot 10p | Overshoot 100p | Least pm (deg) | Least gain margin (dB) | Greatest ring ratio | IQ (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 328.0 | 332.0 | 186.4 | 146.8 | 95.7 | 13.2 | 0.0005 | 2.99 |
| ss_hot | 332.8 | 327.0 | 190.2 | 178.4 | 82.8 | 13.7 | 0.0013 | 3.51 |
| ss_cold | 246.9 | 264.7 | 168.5 | 144.4 | 90.6 | 15.8 | 0.0004 | 1.78 |
| ff_hot | 384.4 | 330.5 | 204.4 | 153.1 | 57.0 | 12.0 | 0.0001 | 5.41 |
| ff_cold | 240.8 | 254.4 | 148.3 | 118.0 | 95.4 | 14.9 | 0.0005 | 2.82 |
| sf_hot | 317.5 | 307.7 | 187.7 | 172.3 | 74.1 | 14.4 | 0.0007 | 3.74 |
| fs_cold | 363.5 | 310.3 | 154.1 | 123.0 | 99.9 | 13.8 | 0.0004 | 2.73 |

Every other row holds: dropout 143.0 mV at ss_cold, load regulation 22.1 uV/mA at ff_hot, VOUT error 0.093% at ff_hot, 1.23% in the worst of 60 mismatch samples, start-up 29.9 us at ss_cold. MB idles below 0.3 nA at every corner (less than 0.01 uS), so the gm3 window is untouched. The least pm rose from 52.5 deg to 57.0 deg (ff_hot, 50 uA, 100 pF), and the least gain margin fell from 13.9 dB to 12.0 dB, both through CC's load on SNS. IQ at ff_hot rose from 4.62 uA to 5.41 uA.

Result: the worst undershoot falls from 412.3 mV to 384.4 mV, and the hot 10 pF cases fall by 20 mV to 87 mV. fs_cold with 10 pF (286.0 to 363.5 mV) and tt, ss_cold, ff_cold and fs_cold with 100 pF get worse. The row still misses at every corner, and the overshoot row still misses at ff_hot with 10 pF (204.4 mV).

## What limits the undershoot

- At 10 pF, MP has to follow the load within a few ns. A dead band of 30 mV to 45 mV is crossed about 3 ns to 5 ns into the edge. The sensor, the excess-current node XB and VG then need a few more ns. By then VOUT is already 150 mV to 250 mV down.
- During the whole 200 ns ramp, the regulator's VG and VOUT pair rings in a large-signal relaxation with a period of 18 ns to 40 ns, in the baseline as well. At 100 pF the deepest trough comes from this ring, not from the first dip. A pull-down that adds charge in pulses, whether a switch or a proportional mirror, feeds the ring. This is why every booster that helped at 10 pF made some 100 pF case worse.
- A dead band with zero quiescent gm needs voltage gain ahead of the exponential device: one device alone gives only a factor of about 10 per 100 mV at 125 C. The single-stage sensors tried here stay on that slope until XB flips.

The next forms to try are damping of the VG and VOUT pair at 20 MHz to 50 MHz, which a class-B element cannot give, or a booster that delivers a fixed charge per event (a one-shot) instead of a current that lasts as long as the error.
