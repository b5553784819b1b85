# cumsize

cumsize sizes analog blocks on SKY130 from design equations and gm/ID tables, writes the sizes into xschem schematics, lays the blocks out in Magic through Tcl, and proves each block over corners and mismatch. The first block is a capacitor-less push-pull flipped-voltage-follower LDO (1.4 V to 1.8 V in, 1.2 V out, 50 uA to 10 mA). The second is a bootstrapped sampling switch that the LDO supplies.

The whole LDO is drawn as a schematic (`blocks/ldo/xschem/ldo.sch`, with its symbol `ldo.sym`) and sized by `cumsize size ldo`. It is not laid out yet. Two of its central cells are drawn and signed off through layout:

| Cell | Contents | Schematic | Layout script |
|---|---|---|---|
| `ldo_pass` | pass device, pfet_01v8 with L = 0.15 um, in its own n-well with an n-tap ring on VIN and a p-tap ring on GND | `blocks/ldo/xschem/ldo_pass.sch` | `blocks/ldo/magic/ldo_pass.tcl` |
| `ldo_cgpair` | common-gate pMOS pair of GmH and GmL, common-centroid with dummies | `blocks/ldo/xschem/ldo_cgpair.sch` | `blocks/ldo/magic/ldo_cgpair.tcl` |

Each layout script reads W, L and nf from the instance properties of its schematic, so a resized schematic gives a matching layout. A schematic whose sizes are missing or cannot be read is refused with a message that names the instance and the property.

## What you need

The build runs on a machine that has these on PATH: `tclsh` 8.6 with tcltest, `make`, `xschem`, `magic`, `netgen`, `ngspice`, `klayout`, and `signoff`. The process kit sky130A must lie under `$PDK_ROOT` (default `/opt/pdk`).

`signoff` is the project's sign-off command, installed on the machine. It runs the kit's DRC, LVS and parasitic extraction on the built layouts, simulates the benches on the extracted netlists, and holds every figure against the specification in `signoff/ldo.limits.toml` and `signoff/bootsw.limits.toml`. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the open list, `signoff/pending`, which CI prints at the end of every run.

## Commands

Build every cell and run sign-off on it (the main job):

    make signoff

Run the tests (this is what CI runs):

    make test

`make` alone writes the netlists (`build/ldo/CELL.spice`) and layouts (`build/ldo/CELL.gds`) of every built cell. `make unit` runs only the tcltest suites, which end with a line `N passed, N failed`. GDS, extraction output and logs stay in `build/` and are never committed.

The launcher `bin/cumsize` takes the subcommands `table`, `size`, `datasheet`, `run` and `mc`. `table` and `size` are built. Each of the others exits non-zero with a message saying that it is not built yet.

Size the LDO from its spec into the committed schematic, and copy the report to `doc/ldo_sizing.md`:

    make size

## gm/ID tables

The sizer reads every transconductance, output resistance and capacitance from gm/ID tables, never from square-law formulas. You write a table with

    bin/cumsize table -device sky130_fd_pr__nfet_01v8 -L {0.15 0.5 1 2} -corner ss_cold

which sweeps one device of W = 5 um per L in ngspice (one thread, the kit's compatibility mode) with `libs.tech/combined/sky130.lib.spice`, and writes `tests/cases/tables/DEVICE.CORNER.tsv`. The corner is a process (tt, ss, ff, sf, fs, at 27 C) or a corner name of `signoff/ldo.limits.toml`, which also sets the temperature. `-temp` and `-vds {...}` override the temperature and the |VDS| list, and `-out` names another folder.

| Option | Default |
|---|---|
| `-vds` | 0.1 0.15 0.2 0.3 0.45 0.6 0.9 1.2 V |
| `-temp` | the corner's |
| `-out` | `tests/cases/tables` |

|VGS| runs from 0 V to 1.8 V in 20 mV steps with the source on the bulk. The header names the device, corner, process, temperature, width, every L and |VDS|, the model file and section, and the command that wrote the file. The columns are L, |VDS|, |VGS|, ID/W, gm/ID, gm/gds and Cgg/W, as magnitudes for pfet_01v8. A failed ngspice run or a short sweep writes no table.

The reader (`::cumsize::table::load` and `lookup`) finds a point by gm/ID or by |VGS| at a tabulated L and |VDS|. It interpolates ID/W geometrically and the other columns linearly between sweep points. A gm/ID is searched from the highest |VGS| down, so the point lies on the branch that runs into strong inversion. Hot short-channel pMOS reach some gm/ID values a second time near |VGS| = 0, where junction leakage sets the current. A missing file, a header or row that cannot be parsed, an L or |VDS| that is not tabulated, and a gm/ID outside the tabulated range are refused with the file and the value.

`make tables` rewrites the committed tables of nfet_01v8 and pfet_01v8 at every corner of the limits, with L of 0.15, 0.5, 1 and 2 um. They are generated files, and each names its command in its first line. `make test` regenerates the tt table of nfet_01v8 and fails when it differs from the committed one. It also runs an `.op` of each device between grid points and holds gm/ID, ID/W, gm/gds and Cgg/W within 2% of the table. The last run of those tests read at most 0.15% (pfet_01v8, ID/W at L = 0.15 um).

## LDO schematic and sizer

The regulator and the four places where it departs from the plan are described in `doc/ldo_topology.md`. The sizer reads the design choices in `spec/ldo_1v2.tcl` (gm/ID and L of each device, bias and mirror ratios, the pass-device margin, CM, the damping network and gm3 as a fraction of gm2). Limits, loads and corners come from `signoff/ldo.limits.toml` alone, and a spec that names a row of that file is refused.

    bin/cumsize size ldo -spec spec/ldo_1v2.tcl [-out FILE] [-report FILE] [-tables DIR]

Every gm, gds, Cgg and ID/W comes from the gm/ID tables at the corner in question. The sizer solves the bias reference on the tables and the kit's resistor model at every corner, sizes each device at tt, sizes the pass device for 25% dropout margin at every corner, and predicts the operating point of each device at every corner and load. Mirrors repeat the finger of their reference, so their ratio is a whole number of fingers. It writes W, L and nf of every device, the side of each MIM capacitor and the resistor lengths into the schematic through xschem in batch, and writes `build/ldo/sizing.md` with `build/ldo/sizing.tsv` (operating points). The report is copied to `doc/ldo_sizing.md`.

The report holds, at every corner, the quiescent current, dropout at W and W/2, equation (1) of the published design with both expressions for Q and the published zeros, and the margins, poles and zeros of an eleven-node small-signal model of the open loop broken at SNS. It also holds the gm3 window and the gm3 bound that 45 deg sets at 50 uA, load regulation from the DC gain between SNS and VG, the peak gate currents and load-step excursions, σ(VOUT) pair by pair, and a headroom line for every device at ss_cold and ff_hot. The sizer refuses a gm3 outside gm1/(gmp·R2) < gm3 < gm2/2 at any corner, naming both bounds and the value, and a missing or garbled spec, a missing table or an unknown block.

`make test` sizes from the spec into a copy and fails when it differs from the committed schematic. The test `tests/ldo.test` runs an `.op` of the sized schematic with an ideal 1.2 V VREF at tt and ss_cold, at 50 uA and 10 mA (`tests/cases/ldo_op/`), prints VOUT and the region of each device, and holds every predicted current and gm within a factor of 1.41 of ngspice. The planted fault `gm3_refused` (`tests/faults/gm3_refused.patch`) makes the spec ask for gm3 = 0.6 gm2, and sign-off's faults check confirms that the sizer refuses it.

| Figure, from the run of `tests/ldo.test` on the commit that added this table | 50 uA | 10 mA |
|---|---|---|
| VOUT at tt (V) | 1.2005 | 1.2004 |
| VOUT at ss_cold (V) | 1.2002 | 1.2000 |

On the same run every predicted device current and gm lay between 0.82 and 1.28 times ngspice's.

The sizer's predictions still miss two budgets of the plan. The peak pull-down into VG at 100 mV of undershoot is about 2 uA at ss_cold against the 40 uA of DR1, and the charge-integrated undershoot at 10 pF is about 0.8 V against the 200 mV row. The transistor-level study behind the topology measured 264 mV to 407 mV of undershoot (`runs/ldo/topology_study.md`). Both stay open in `signoff/pending` under the undershoot row until the benches measure them.

## Sign-off results

| Cell | Sizes | Area (um2) | DRC | LVS | Wiring capacitance (fF) |
|---|---|---|---|---|---|
| `ldo_pass` | W = 1000 um, L = 0.15 um, 200 fingers in 4 rows | 1090.3 | no violation | 1 device and 4 ports match | 448.9 |
| `ldo_cgpair` | two devices of W = 16 um, L = 0.5 um, 4 fingers each, ABBA over BAAB | 223.1 | no violation | 2 devices and 6 ports match | 58.6 |
| `ldo` | the whole regulator, schematic only | not laid out | not run | not run | not run |

The figures come from `signoff run signoff/ldo.toml` on the commit that added this table. DRC covers the kit's KLayout deck and Magic's full rules, without density and antenna rules. The verdict is `SIGNOFF OPEN`, because the LDO's specification rows have no block or testbench yet. A whole CI run (`.ci/run` on a clean clone with an empty HOME) took 13 s on the commit that added `ldo_cgpair` and 15 s on the commit that recorded that time in the design review, most of it in sign-off's DRC (4 s to 5 s) and extraction (4 s).

The drop in the pass array's straps at 10 mA is recorded in `runs/ldo_pass/straps.md`.

## Files

| Path | Contents |
|---|---|
| `bin/cumsize` | launcher |
| `lib/` | schematic reader and writer, TOML, limits and spec readers, gm/ID tables, small-signal models, the LDO sizer, Magic drawing helpers, launcher commands |
| `blocks/ldo/` | xschem schematics and symbol, the schematic writer `ldo_draw.tcl`, Magic layout scripts |
| `spec/` | design choices of each block |
| `signoff/` | sign-off configurations, the locked limits, the open list |
| `tests/` | tcltest suites, their inputs (`cases/`, the gm/ID tables among them) and planted faults (`faults/`) |
| `doc/design_review.rst` | the design review of the plan and the cases that cover each finding |
| `doc/ldo_topology.md`, `doc/ldo_sizing.md` | the LDO as drawn, and the sizer's report (generated) |
| `runs/` | short reports of recorded runs |
