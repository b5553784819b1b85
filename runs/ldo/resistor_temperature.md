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

## What the sizer's predictions show

`tests/predict.test` compares the sizer's unit current and IQ with the iq bench at 50 uA (`runs/ldo/predictions.md`). On the commit that added this page the ratios were 1.20 and 1.20 at tt, 1.09 and 1.06 at ss_cold, and 1.40 and 1.37 at ff_hot. The spread over temperature follows the resistor. The 1.2 at tt, where the coefficients hardly act, is not explained yet; the back-gate effect on MRN2, whose source sits on NR while the tables are swept with the source on the bulk, is one candidate, not checked.

## The rows with the intended coefficients

To see how the rows move when the resistors carry the coefficients, the sized schematic was copied and RREF and RD were lengthened or shortened so that ngspice's flat resistance equals the sizer's resistance at each corner: at ss_cold RREF 86.773 um and RD 10.624 um, at ss_hot 56.191 um and 6.894 um, at ff_hot 58.391 um and 7.161 um. In each copy `signoff sim signoff/ldo.toml BENCH --corner CORNER --schematic` ran iq, dropout, loop, loadstep, startup and dc, outside CI, on the commit that added this page. The committed figures are those of `README.md`, Rows on the schematic.

| Row | Limit | ss_cold, committed | ss_cold, coefficients | ss_hot, committed | ss_hot, coefficients | ff_hot, committed | ff_hot, coefficients |
|---|---|---|---|---|---|---|---|
| iq (uA) | at most 10 | 1.517 | 1.280 | 2.997 | 3.903 | 4.606 | 5.740 |
| dropout (mV) | at most 200 | 165.8 | 165.8 | 126.3 | 126.3 | 100.4 | 100.4 |
| pm (deg) | at least 45 | 96.16 | 96.33 | 91.08 | 90.78 | 90.76 | 71.87 |
| gain_margin (dB) | at least 6 | 11.96 | 11.62 | 11.29 | 11.89 | 8.736 | 8.832 |
| undershoot (mV) | at most 200 | 304.1 | 315.7 | 387.3 | 370.8 | 353.9 | 333.8 |
| overshoot (mV) | at most 200 | 146.6 | 150.9 | 174.9 | 169.0 | 168.8 | 160.1 |
| load_regulation (uV/mA) | at most 100 | 14.07 | 13.07 | 18.09 | 18.09 | 22.11 | 23.12 |
| vout_mc (%) | at most 3 | 1.154 | 1.141 | 1.228 | 1.268 | - | 1.342 |
| startup (us) | at most 100 | 30.41 | 33.64 | 16.31 | 15.32 | 19.2 | 17.24 |

Every binding row that the committed schematic meets is met with the coefficients too; undershoot still misses. The largest moves are IQ at ff_hot (4.61 uA to 5.74 uA) and the least phase margin at ff_hot (90.8 deg to 71.9 deg, at 50 uA with 100 pF). The dc bench's mismatch samples at ff_hot ran only in the copy, because sign-off draws them at ss_hot and ss_cold. sf_hot, fs_cold, ff_cold, tt and sf_hot_1v8 were not run with the coefficients.

Sign-off's corners run with the flat resistors, so they do not show these moves. Nothing in `signoff/pending` changes: the rows above are judged by sign-off as it runs, and none of them turns from met to missed here.
