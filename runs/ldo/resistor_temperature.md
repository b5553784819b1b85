# Temperature of the res_xhigh_po resistors

RREF (L = 73.44 um) and RD (L = 9 um) are `sky130_fd_pr__res_xhigh_po_0p35`. The kit's model gives its body `tc1 = -1.47e-3 - 5e-7 * rs` and `tc2 = 2.7e-6` about 25 C, but it writes the body as a resistor whose value is an expression of its own voltage, and ngspice on this machine leaves the model's coefficients out of it. The sizer applies them (`::cumsize::ldo::resistance`), so its figures at hot and cold corners differ from every bench.

## The resistor alone

`ngspice -b rref_T.spice` in `tests/cases/resistor_temperature` (one deck a temperature, res corner nom, 50 mV across RREF), run on the commit that added this page, against the sizer's resistance at the same temperature:

| Temperature | ngspice (ohm) | Sizer (ohm) |
|---|---|---|
| -40 C | 541470 | 634542 |
| 25 C | 541476 | 541476 |
| 125 C | 541437 | 422362 |

At 25 C the sizer and ngspice agree to the ohm; at -40 C and 125 C ngspice reads the 25 C value. `tests/resistor.test` runs the three decks and fails once ngspice moves the resistance by 0.1% over temperature, so that this page is revised then.

In the iq bench RREF is V(NR) over the drain current of MRN2. On the commit that added this page it read 622.7 kohm at ss_cold (sizer 735.8 kohm) and 460.2 kohm at ff_hot (sizer 365.9 kohm), from a copy of `build/signoff/ldo.sim.iq/spec/iq/CORNER_iload_50u/run.sp` with that ratio printed.

## The benches with the coefficients

`blocks/ldo/benches/coefficients.tcl BENCH` runs a bench of `signoff/ldo.toml` with the body length of every res_xhigh_po instance scaled by 1 + tc1·ΔT + tc2·ΔT², taken with the corner's sheet resistance and temperature, so that ngspice's flat body reads the resistance that the kit's coefficients give (README, Resistor temperature coefficients). The factors that it printed on the run below:

| Corner | Temperature | Resistor corner | rs (ohm/sq) | Body factor |
|---|---|---|---|---|
| tt | 27 C | nom | 2000 | 0.99507 |
| ss_hot | 125 C | high | 2300 | 0.76500 |
| ss_cold | -40 C | high | 2300 | 1.18171 |
| ff_hot | 125 C | low | 1700 | 0.79500 |
| ff_cold | -40 C | low | 1700 | 1.16221 |
| sf_hot | 125 C | nom | 2000 | 0.78000 |
| fs_cold | -40 C | nom | 2000 | 1.17196 |
| sf_hot_1v8 | 125 C | nom | 2000 | 0.78000 |

`tests/coefficients.test` holds the scaled RREF at ff_hot to a hand calculation from the kit's model within 1% (365913 ohm both), and shows that the scaled resistance leaves the flat one by the factor at ff_hot and ss_cold while it meets it at tt.

## Rows with the coefficients after extraction

Every row of `signoff/ldo_coefficients.toml` (which includes `signoff/ldo.toml`) at every corner on the extracted regulator of commit edfd43a, which drew the coefficient repair, from

    signoff sim signoff/ldo_coefficients.toml iq_tc loop_tc loadstep_tc dc_tc dropout_tc linestep_tc psr_tc startup_tc --corner CORNER -j 2

run outside CI. Each figure is the worst of the row at that corner, as the run's `row` line printed it. The same rows without the coefficients are those of README, Rows after extraction, from the CI run of commit 18906ec, whose benches differ from these only where Newton fails.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_hot | fs_cold | sf_hot_1v8 |
|---|---|---|---|---|---|---|---|---|---|
| iq_tc | at most 10 uA | 3.67 | 5.61 | 1.891 | 7.934 | 2.919 | 6.365 | 2.451 | 6.736 |
| dropout_tc | at most 200 mV | 147 | 148 | 186.3 | 121.9 | 144.8 | 145.3 | 142.7 | 145.3 |
| pm_all_tc | at least 45 deg | 65.99 | 64.81 | 69.95 | 63.91 | 71.76 | 67.1 | 67.87 | 61.53 |
| gain_margin_tc | at least 6 dB | 34.4 | 32.78 | 33.76 | 35.6 | 33.7 | 33.51 | 33.25 | 34.77 |
| stability_tc | at most 0.5 | 0.0001804 | 6.76e-05 | 0.0001249 | 3.326e-05 | 0.0006481 | 0.0001025 | 0.0002256 | 0.0001163 |
| undershoot_all_tc | at most 200 mV | 150.1 | 171.5 | 160.8 | 162.5 | 131.2 | 168.9 | 139.6 | 167.4 |
| overshoot_tc | at most 200 mV | 146.5 | 163.5 | 147.5 | 146.1 | 122.7 | 154.9 | 132.6 | 156.9 |
| load_regulation_tc | at most 100 uV/mA | 10.25 | 14.35 | 16.01 | 16.74 | 9.806 | 16.03 | 8.615 | 13.26 |
| vout_mc_tc | at most 3 % | 1.34 | 1.329 | 1.3 | 1.397 | 1.327 | 1.327 | 1.332 | 1.379 |
| vout_tc | at most 3 % | 0.0332 | 0.03245 | 0.009408 | 0.09172 | 0.04072 | 0.02848 | 0.04145 | 0.07532 |
| startup_tc | at most 100 us | 18.73 | 14.63 | 40.93 | 18.88 | 18.98 | 14.07 | 21.18 | 20.82 |
| psr_tc | at most -40 dB | -35.99 | -35.41 | -30.04 | -39.73 | -37.18 | -37.38 | -34.69 | -37.78 |
| line_regulation_tc | at most 1 mV/V | 1.182 | 1.296 | 1.216 | 1.808 | 1.401 | 1.472 | 1.084 | 1.474 |
| line_step_tc | none | 286.8 | 291.8 | 297 | 275.3 | 322.2 | 284.4 | 305.5 | 284.4 |

Every binding row is met at every corner with the coefficients, and `psr` and `line_regulation` miss as they do without them (stretch rows). Against the flat rows of the CI run of commit 18906ec (then in README, Rows after extraction), the coefficients raise the unit current when hot and lower it when cold. IQ at ff_hot rises from 6.30 uA to 7.93 uA, 2.07 uA under the limit, and falls at ss_cold from 2.26 uA to 1.89 uA. The slew branch idles higher when hot, so undershoot at ss_hot falls from 183.8 mV to 171.5 mV, and the least phase margin at sf_hot_1v8 falls from 62.8 deg to 61.5 deg. Start-up at ss_cold slows from 30.9 us to 40.9 us, and dropout moves by 0.1 mV at most.

The benches ran with the decks of commit 81795b0, which moved the start hints to the repaired reference. There, Newton and source stepping failed at ss_cold in four loop runs and in the psr run at 10 mA, and at ff_cold in two loop runs, and the transient fallback gave the psr run a false state that read +11.8 dB. Commit 65789dd let the single-point benches take spice3 gmin stepping first, and the table holds the runs of loop_tc, psr_tc and linestep_tc at ss_cold and of iq_tc, loop_tc and loadstep_tc at ff_cold made again with it (psr at ss_cold -30.04 dB, the least margins within 0.2 deg of the first runs). gmin stepping acts only where Newton fails, and no run at the other corners fell back to a transient op. Commit 18906ec replaced the spice3 stepping with ngspice's dynamic gmin stepping, which CI now runs, and the rows of this page were not run again with it.

The dc bench draws 30 mismatch samples for `vout_mc_tc` at every corner of this file, where sign-off draws them at ss_hot and ss_cold only.

## Earlier runs

On commit 956ab82, before the repair, the same bench read 10.59 uA of IQ at ff_hot after extraction with the coefficients, above the 10 uA limit, against 8.45 uA without them. The repair and its candidates are recorded in `runs/ldo/iq_repair.md`.

The first look at the coefficients, on the commit that added this page, resized RREF and RD by hand in copies of the schematic and ran the benches at ss_cold, ss_hot and ff_hot. It found the same direction of every move, with IQ at ff_hot rising from 4.61 uA to 5.74 uA and its least phase margin falling from 90.8 deg to 71.9 deg, on a regulator without the slew branch. Those figures describe that regulator only.
