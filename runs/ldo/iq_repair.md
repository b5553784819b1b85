# IQ with the resistor coefficients

With res_xhigh_po's temperature coefficients, which ngspice drops (`runs/ldo/resistor_temperature.md`), the extracted regulator of commit 956ab82 read 10.59 uA of IQ at ff_hot, above the 10 uA limit, while undershoot at ss_hot kept 4.7 mV on the flat bench. The repair cuts the currents that do not set VG's pull-down when a load step starts, and spends part of the saving on the slew branch.

| Change | Before | After | Reason |
|---|---|---|---|
| MBG, bias sink on VG | 7 unit currents | 1 | idles through the step, and M12 and MCN do the pulling |
| MPS, the branch's return from VIN | half the idle current | 1 unit current | the returned half was drawn from VIN twice, through MSN and through MPS |
| CCN | 3 pF | 3.6 pF | couples more of the output's fall onto SN, with no added current |
| CD2 | 0.3 pF | 0.5 pF | holds the phase margin of the faster branch |
| branch idle current | 14 unit currents | 15 | buys back undershoot |
| MRP1, MRP2, MCB1, MPS | L = 0.5 um | L = 2 um | the mirror's Vt mismatch set most of the undershoot's spread (`runs/ldo/undershoot_mc.md`) |
| gm3_fraction | 0.13 | 0.12 | keeps M12 at two fingers, where 0.13 rounds to three once MPS returns one unit |

The second column of diffusion contacts on the pass array (layout review, L5) was not tried, because the kit's generator draws one column and the cuts above met the rows.

## Candidates

Each candidate was a copy of commit 956ab82 with only `spec/ldo_1v2.tcl` changed, sized, drawn and extracted there (`make size`, `make all`, `make lef`, `signoff extract signoff/ldo.toml ldo`). On the extracted netlist each ran `signoff sim signoff/ldo.toml loadstep --corner C --at cload=10p` at ss_hot and sf_hot, `loop` and `loop_tc` at sf_hot_1v8 and `iq iq_tc` at ff_hot, outside CI. Undershoot is on the flat bench, and every candidate kept the area at 207.9 um by 141.38 um (29393 um2) except c6 (211.3 um by 141.38 um).

| Candidate | Branch idle (units) | MRP L (um) | Undershoot ss_hot (mV) | Undershoot sf_hot (mV) | Least pm at sf_hot_1v8, flat / coefficients (deg) | IQ at ff_hot, flat / coefficients (uA) | Sizer's IQ at ff_hot (uA) |
|---|---|---|---|---|---|---|---|
| c1 | 14 | 0.5 | 182.08 | 178.40 | 62.51 / 61.22 | 6.77 / 8.49 | 9.37 |
| c2 | 16 | 0.5 | 178.21 | 174.57 | 59.78 / 58.64 | 7.66 / 9.61 | 10.58 |
| c3 | 15 | 0.5 | 179.39 | 175.86 | 60.95 / 59.82 | 7.04 / 8.83 | 9.75 |
| c4 | 14 | 2 | 184.39 | 180.67 | 64.35 / 62.93 | 6.06 / 7.63 | 9.32 |
| c5 | 15 | 2 | 181.60 | 178.13 | 62.73 / 61.45 | 6.30 / 7.93 | 9.70 |
| c6 | 17 | 2 | 178.24 | 174.73 | 60.20 / 59.07 | 7.10 / 8.94 | 10.91 |
| c7 | 16 | 2 | 180.32 | 176.86 | 61.52 / 60.25 | 6.86 / 8.63 | 10.53 |
| drawn | 15 | 2 | 181.57 | 178.10 | 62.81 / 61.53 | 6.30 / 7.93 | 9.70 |

c1 to c3 returned one unit through MPS by `branch_return 0.0715` and c4 to c7 too. c6 and c7 round M12 up to three fingers, which adds 0.8 uA to the sizer's IQ at ff_hot and puts it over the limit, so the drawn design is c5 with `branch_return` at exactly one fifteenth and `gm3_fraction` at 0.12, which keeps M12 at two fingers. M5 to M7 came out 1% narrower than in c5. The last row comes from the same commands on commit edfd43a, which draws it.

The least phase margin at sf_hot_1v8 with the coefficients read 61.5 deg, against the review's estimate of about 51 deg. The flat bench's least margin there is 1.3 deg higher.
