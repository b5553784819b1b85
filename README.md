# cumsize

cumsize sizes analog blocks on SKY130 from design equations and gm/ID tables, writes the sizes into xschem schematics, lays the blocks out in Magic through Tcl, and proves each block over corners and mismatch. The first block is a capacitor-less push-pull flipped-voltage-follower LDO (1.4 V to 1.8 V in, 1.2 V out, 50 uA to 10 mA). The second is a bootstrapped sampling switch that the LDO supplies.

The whole LDO is drawn as a schematic (`blocks/ldo/xschem/ldo.sch`, with its symbol `ldo.sym`) and sized by `cumsize size ldo`. Its devices are laid out in six cells, which `blocks/ldo/magic/ldo.tcl` places and routes into the top cell `ldo`. Every cell and the whole regulator are signed off through DRC, LVS and extraction, and every row of the specification is judged on the extracted regulator.

| Cell | Contents |
|---|---|
| `ldo_pass` | the pass device MP in its own n-well, with an n-tap ring on VIN and a p-tap ring on GND |
| `ldo_cgpair` | the common-gate pairs of GmH (MHa, MHb) and GmL (MLa, MLb), each row common-centroid with dummies, in n-wells on VR and SNS |
| `ldo_mirrors` | the reference mirrors MRN1 and MRN2 (1 to 8) and MRP1 and MRP2, their copies (MCB1, MPS) and bias sinks (MBR, MBH, MBL, MBG, MS3, MSN), and the first-stage mirror M3, M4 with its copy M12 |
| `ldo_core` | the VREF buffer (M01 to M04, MR), the second stage (M5, M6, M7), the start-up devices (MS1, MS2, MS4) and the slew branch (MCB2, MCN) |
| `ldo_caps` | every MIM capacitor (CM, CB, CR, CF, CD, CBC, CCN, CD2), each with its bottom plate on the node of lower impedance |
| `ldo_res` | RREF with a dummy strip at each end, and RD |

`blocks/ldo/cells.tcl` lists the instances of `ldo.sch` that each cell holds. `blocks/ldo/xschem/cells_draw.tcl` copies those instances, with the wires and labels on their pins, into the schematic of each cell (`blocks/ldo/xschem/CELL.sch`), and makes a port of every net that leaves the cell, and of GND in every cell. `make size` runs it after every sizing, so a resized `ldo.sch` reaches every layout without an edit by hand, and `make cells` runs it alone. The cell schematics are generated, and each says so. `make test` fails when they differ from what the writer gives for `ldo.sch` (`make check-cells`), and when a device of a cell's netlist differs from the same instance of `ldo.sch` in model, nets or any size, or when an instance of `ldo.sch` is in no cell or in two (`tests/cells.test`, which also runs a copy of `ldo.sch` with MP's width changed and must name MP).

Each layout script (`blocks/ldo/magic/CELL.tcl`) reads W, L, nf, MF and the resistor lengths from the instance properties of its cell schematic and places the kit's device generators. A schematic whose sizes are missing or cannot be read is refused with a message that names the instance and the property.

## Layout of the whole regulator

![Layout of the LDO](doc/ldo_layout.png)

The picture is generated from the GDS by `make picture` (`blocks/ldo/klayout/render.py`, KLayout in batch). The capacitors fill the left of the block. To their right a vertical channel carries the nets between the capacitors and a column of cells: the resistors and the pass array at the bottom, then the core (mirrored, so that its VG, SN and VBC ports face the channel), the mirrors and the common-gate pairs. A second channel on the right joins the bias and gate nets of the mirrors and the core, and channels below and above the capacitors carry CM's, CB's and CD's bottom-plate nets, VR and SN. Signals run on met2 across and met3 along the channels. `ldo.tcl` places every cell and track from the cells' sizes, so a resizing by the sizer reaches the assembly without an edit.

| Pin | Layer | Place |
|---|---|---|
| VIN | met4 | right edge, a plate over the top of the pass array that the via3 array joins to its VIN bus |
| VOUT | met3 | bottom edge, the pass array's VOUT bus carried down |
| SNS | met3 | top edge, its own net to the common-gate pairs' sources and to CCN, CD2 and CF |
| VREF | met2 | right edge |
| GND | met1 | a ring round the block, to which every cell's substrate tie is joined |

VG runs on met2 and met3 from the driver (M7, MBG, M12, MCN, MPS) to the pass array and to CD and CD2, under a met4 shield tied to VIN along its whole length. The shield also covers VG's own met2 and met3 inside the pass cell, the core and the mirrors, which `ldo.tcl` finds by following VG's port through met2, met3 and their vias in each cell's `.mag` file. Its only tie to VIN is a row of via3 on the core's VIN bus. The mirrors take VIN from that bus on a met3 track of their own, so the shield feeds no device. `ldo.tcl` prints VG's drawn length on each layer (57.97 um on met2 and 63.08 um on met3 on commit 064f998, which added the layout check). The extracted capacitance of VG and SN is recorded in `runs/ldo/extraction.md`.

## Layout check

`make check-layout` runs `blocks/ldo/klayout/layout_check.py` (KLayout's Python, `$PYTHON_EXE`) on `build/ldo/ldo.gds`. It checks what extraction cannot see, and `make test` runs it once the layout is built. It extracts the flattened layout's connectivity from diffusion to met5. Diffusion counts only outside the gates, poly only outside resistor bodies, and via3 on met3 only outside the MIM top plates. Net names come from the labels. From this it proves:

- VG, found from its labels, is exactly one net. Its length in the top cell lies within 5% of what `ldo.tcl` printed: the length of the rectangle with each merged shape's area and perimeter, summed.
- The pass cell `ldo_pass` holds as many gate fingers as MP's nf in `ldo.sch`. Around them lie a closed n-tap ring on the VIN pin's net and a closed p-tap ring on GND's. A broken ring is reported with its gap's coordinates.
- met4 on the VIN pin's net covers every VG shape on met2 and met3, outside the pass fingers and outside the one named exception: the instance of `ldo_caps`, where VG is on the met4 top plates of CD and CD2. Each uncovered piece is reported with its coordinates.
- Every met4 shape over VG is on the VIN pin's net. A shield whose via3 to VIN is missing fails with the net that it is on (second review, R3).
- Every met3 shape of another net between VG's met2 and the shield is listed with its overlap. A net outside the check's allowed crossings fails.

It exits 1 on any gap, on any count that differs, and on a GDS, schematic or drawing log that it cannot read. `tests/layout_check.test` runs it on the built layout, which passes. It also runs it on copies made by `tests/layout_check_plant.py`, each of which must fail: the VG labels removed, the pass cell renamed, a 1 um cut in the n-tap ring, a 2 um cut in the shield, the shield's via3 removed, a met3 track of a new net across VG under the shield, an empty top cell, and a file cut at half its length. Further copies have MP's nf changed, the drawn length 5.1% off either way (4.9% passes), and the drawing log's length missing or garbled.

On commit 064f998, which added it, the check printed the following in CI. VG is one net; 58.91 um on met2 against 57.97 um drawn (1.6%) and 63.64 um on met3 against 63.08 um (0.9%). 100 fingers against nf = 100. The n-tap ring's outer perimeter is 88.50 um, and the p-tap ring's is 98.90 um. By hand, the p-tap ring lies 1.3 um outside the n-tap ring on each side, so its perimeter is 8 x 1.3 = 10.4 um longer, as measured. met4 on VIN covers 210.30 of 210.30 um2 of VG. The allowed crossings were as below. The overlap of a crossing is the track's width times VG's run: 0.44 um x 2.90 um = 1.276 um2 by hand for VO1 and ND, as measured. The test's planted 0.40 um track gives 1.160 um2.

| Allowed crossing | Why it crosses | Overlap (um2) | VG's whole coupling to the net (fF) |
|---|---|---|---|
| VIN | the shield's own net: the mirrors' VIN track crosses VG's met2 stub from the mirrors | 0.141 | 49.12 |
| VO1 | channel track from CM's and CB's plates to the core and the mirrors | 1.276 | 1.14 |
| ND | channel track from CD's bottom plate to the resistors | 1.276 | 89.46, nearly all of it CD itself, whose plates are VG and ND |

The couplings come from `tclsh runs/ldo/netcap.tcl build/extracted/ldo.spice VG` after `signoff extract signoff/ldo.toml ldo`, on the working tree that became commit 064f998. They are VG's whole wiring capacitance to each net, of which the crossing is a part. By hand, a crossing of 1.276 um2 at Magic's met3-over-met2 area term is about 0.1 fF. The extracted VG wiring totals 213.38 fF, against 211.3 fF on commit edfd43a, before the shield also covered the pass cell, the core and the mirrors. The 2.6 fF added all goes to VIN. The met3 tracks beside VG's lane are not under it, so the check does not list them. Their coupling is in the same table, at most 1.9 fF to any signal net other than SN (5.52 fF) and SNS (23.43 fF, inside CD2).

The shield_removed fault (`tests/faults/shield_removed.patch`) leaves the shield and its tie out of `ldo.tcl`. That copy passes sign-off's DRC and LVS, and the layout check fails it (`runs/ldo/shield_removed.md`). Sign-off's faults check plants it and runs `make check-layout` on the rebuilt copy.

Magic writes the LEF (`build/ldo/ldo.lef`), which `make lef` copies to `blocks/ldo/lef/ldo.lef`. Sign-off holds the committed copy equal to the rebuilt one and checks it against the layout.

## What you need

The build runs on a machine that has these on PATH: `tclsh` 8.6 with tcltest, `make`, `xschem`, `magic`, `netgen`, `ngspice`, `klayout`, and `signoff`. The process kit sky130A must lie under `$PDK_ROOT` (default `/opt/pdk`).

`signoff` is the project's sign-off command, installed on the machine. It runs the kit's DRC, LVS and parasitic extraction on the built layouts, simulates the benches on the extracted netlists, and holds every figure against the specification in `signoff/ldo.limits.toml` and `signoff/bootsw.limits.toml`. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the open list, `signoff/pending`, which CI prints at the end of every run.

## Commands

Build every cell and run sign-off on it (the main job):

    make signoff

Run the tests (this is what CI runs):

    make test

`make` alone writes the netlists (`build/ldo/CELL.spice`) and layouts (`build/ldo/CELL.gds`) of every cell and of the whole regulator (`build/ldo/ldo.gds`). `make lef` copies the regulator's rebuilt LEF into `blocks/ldo/lef/`, `make picture` renders `doc/ldo_layout.png`, and `make straps` measures the drop in the VIN and VOUT straps on the extracted pass array and regulator. `make unit` runs only the tcltest suites, which end with a line `N passed, N failed`. GDS, extraction output and logs stay in `build/` and are never committed.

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

The regulator and the six places where it departs from the plan are described in `doc/ldo_topology.md`. Its slew-enhancement branch on VG (MCN, fed through CCN from SNS, with the lead capacitor CD2) pulls VG down within nanoseconds of a falling output. The sizer reads the design choices in `spec/ldo_1v2.tcl` (gm/ID and L of each device, bias and mirror ratios, the pass-device margin, CM, the damping network, gm3 as a fraction of gm2, and the branch's idle current in unit currents, the share of it returned from VIN, CCN, CD2 and the gm/ID and L of MCN). Limits, loads and corners come from `signoff/ldo.limits.toml` alone, and a spec that names a row of that file is refused.

    bin/cumsize size ldo -spec spec/ldo_1v2.tcl [-out FILE] [-report FILE] [-tables DIR]

Every gm, gds, Cgg and ID/W comes from the gm/ID tables at the corner in question. The sizer solves the bias reference on the tables and the kit's resistor model at every corner, sizes each device at tt, sizes the pass device for the spec's dropout margin (`pass_margin`, 12% in `spec/ldo_1v2.tcl`) at every corner, and predicts the operating point of each device at every corner and load. Mirrors repeat the finger of their reference, so their ratio is a whole number of fingers. It writes W, L and nf of every device, the side and count of each MIM capacitor and the resistor lengths into the schematic through xschem in batch, and writes `build/ldo/sizing.md` with `build/ldo/sizing.tsv` (operating points). The report is copied to `doc/ldo_sizing.md`. The kit's MIM generator draws no side over 30 um, so a capacitor larger than one 30 um square (1.82 pF with the fringe term) is written as the fewest equal squares that hold it, in the instance's MF (CR is four squares of 27.4 um).

The report holds, at every corner, the quiescent current, dropout at W and W/2, equation (1) of the published design with both expressions for Q and the published zeros, and the margins, poles, zeros and every unity crossing of a twelve-node small-signal model of the open loop broken at SNS, which carries SN and the branch. It also holds the gm3 window (of M12, because CCN blocks DC) and the gm3 bound that 45 deg sets at 50 uA, load regulation from the DC gain between SNS and VG, the branch's idle current, the peak gate currents and the load-step excursions from a charge integration with MCN's table law, the undershoot and dropout over a sweep of the pass width, the undershoot's rise for 0.1 pF added on VG, σ(VOUT) pair by pair, and a headroom line for every device at ss_cold and ff_hot. The sizer refuses a gm3 outside gm1/(gmp·R2) < gm3 < gm2/2 at any corner, naming both bounds and the value, and a missing or garbled spec, a missing table or an unknown block.

`make test` sizes from the spec into a copy and fails when it differs from the committed schematic. The test `tests/ldo.test` runs an `.op` of the sized schematic with an ideal 1.2 V VREF at tt and ss_cold, at 50 uA and 10 mA (`tests/cases/ldo_op/`), prints VOUT and the region of each device, and holds every predicted current and gm within a factor of 1.41 of ngspice. The planted fault `gm3_refused` (`tests/faults/gm3_refused.patch`) makes the spec ask for gm3 = 0.6 gm2, and sign-off's faults check confirms that the sizer refuses it.

| Figure, from the run of `tests/ldo.test` on the commit that added this table | 50 uA | 10 mA |
|---|---|---|
| VOUT at tt (V) | 1.2005 | 1.2004 |
| VOUT at ss_cold (V) | 1.2002 | 1.2000 |

On the same run every predicted device current and gm lay between 0.82 and 1.28 times ngspice's.

The sizer sizes MP at 540 um, not the 500 um of the branch's probe, because MPS holds the gate floor of the dropout sweep 37 mV above ground at ss_cold, where it was 7 mV before the branch. The report's width sweep gives the cost: about 2 mV more predicted undershoot at tt and 10 mV less predicted dropout at ss_cold than at 500 um.

## Testbenches

Each testbench is an xschem schematic `blocks/ldo/xschem/tb_NAME.sch` that instances `ldo.sym`, with its measurements in an ngspice `.control` block that prints `figure = number` lines. `make` netlists each to `build/ldo/benches/NAME.spice`, and `signoff/ldo.toml` lists each as a `[[bench]]`, which sign-off runs at every corner in the kit's compatibility mode with one thread a run. VREF is an ideal 1.2 V source, and SNS is tied to VOUT except in the loop bench. The schematics are written by `blocks/ldo/xschem/tb_draw.tcl` (`make benches`), which takes the margin and ring measurements from `blocks/ldo/benches/`, so that the tests run exactly those lines.

| Bench | What it does | Figures |
|---|---|---|
| loop | .ac with a Tian probe between VOUT and SNS, 1 Hz to 10 GHz; then a load kick of 10% of iload with 10 ns edges, watched for ten periods of the first downward unity crossing (20 us at least) | `pm_deg` (least over every unity crossing, each printed with its direction), `gain_margin_db` (least over every -180 deg crossing, or the attenuation at 10 GHz where there is none, which the bench says), `ring_ratio`, `gbw_hz` (first downward crossing), `gain_db` |
| dc | .op at 50 uA and 10 mA, at the corner's VIN and at 1.4 V and 1.8 V, each from a reset and confirmed by a load kick | `vout_error_pct`, `load_reg_uv_ma`, `line_reg_mv_v` |
| iq | .op at 50 uA | `iq_ua`, `iref_na` (MRN1's replica) |
| dropout | .dc of VIN from 1.8 V to 1.2 V in 10 mV steps into 1.2 V/iload (120 ohm at 10 mA). `dropout_mv` is VIN − VOUT at the point where VOUT has fallen 1% below its value at VIN = 1.8 V. The 200 mV row depends on that criterion: at ss_cold it is not met when dropout is taken where VOUT is 5% below 1.2 V, or 100 mV below it (a run outside the project's recorded runs; the project has not run these criteria) | `dropout_mv` |
| loadstep | .tran, 50 uA to 10 mA and back, 200 ns edges | `undershoot_mv`, `overshoot_mv`, `settle_us` (within 1%), `gate_pull_down_ua`, `gate_pull_up_ua` (peaks of MBG + M12 + MCN - M7 - MPS, from their replicas), `branch_idle_ua` (MCN's replica before the step) |
| linestep | .tran, VIN 1.4 V to 1.8 V and back, 1 us edges | `dv_mv` |
| psr | .ac with the source on VIN | `psr_1k_db`, `psr_100k_db` |
| startup | .tran, VIN ramped from 0 V to its corner value in 10 us, 120 ohm load | `settle_us` (within 1%), `peak_v` |

A measurement that cannot be made prints no figure and says why, so the run fails. To see what a bench prints while you design, run for example

    signoff sim signoff/ldo.toml loadstep --corner ss_cold --schematic

The dc bench solves each of its points after a `reset`, so that no op starts from the previous point's solution, with reltol at 1e-4, vntol at 10 uV and ngspice's transient fallback for op turned off. It then runs 60 us of transient from the same start, with 10% more load for 1 us, and VOUT must lie within 0.1 mV of the op at the first point and at the last. Near dropout (1.4 V and 10 mA at ss_cold) the kick moves VOUT by about 17.6 mV, and a true point of one mismatch sample took more than 18 us to come back within 0.1 mV, so the window was lengthened from 20 us, at the same 200 steps. A point with no op, or one that does not hold, is named in a sentence and the bench prints no figure. At a corner whose VIN is 1.4 V the corner's points are the 1.4 V points, so they are solved once. The chained ops it replaces read false points, more than 1 mV from a fresh op of the same point, in 1 of 100 mismatch samples at ss_cold (seed 4817), where one read 1.131 V at 1.8 V and 10 mA for a true 1.1868 V, and in 13 of 100 at fs_cold. At ss_hot two read 0.75 mV and 0.91 mV off where Newton stopped short at the default reltol. The bench that replaces them read none of the 300 samples more than 5 uV off (`runs/ldo/dc_points.md`). `tests/dcbench.test` runs the bench on that ss_cold sample (`tests/cases/dc_points/`) and reads 1.1868 V, and on two stand-ins for the regulator, a bistable one and one with no DC path at VOUT, which fail with their sentences.

Device currents are read from replicas, because the extracted regulator renames and splits its devices and keeps only its net names. `tb_draw.tcl` copies each probed device of `ldo.sch` into the bench as NAME_REPLICA with all of its instance properties. Each terminal sits on a behavioural source that copies the real device's net (for example `V = v(x1.vg)`), so the replica draws no current from the regulator. `iref_na` is the drain current of MRN1's replica. The gate currents and `branch_idle_ua` come from the replicas of MBG, M12, MCN, M7 and MPS. Each current is the replica's own conduction current, as the probes of the devices themselves read it on the schematic, because a 0 V source in series would add the replica's charging currents and read the peaks 3% to 5% low. The nets come from `build/ldo/ldo.spice`, and the writer stops when that netlist's sizes differ from `ldo.sch`. `make size` rewrites the benches, and `make check-benches` fails when a committed `tb_*.sch` is not the writer's output. `tests/probes.test` runs both benches at tt on the schematic with the devices' own probes added and holds every figure to them within 1%. On that run every figure agreed to every digit that ngspice printed. On the extracted regulator at tt, MRN1's replica read 137.455 nA against 137.252 nA for the extracted device, 0.15% apart, because the replica sees its net's voltage at the labelled node rather than at each finger.

Every bench solves with KLU (`.option klu` with pivtol 1e-10 and pivrel 1e-2), which factors the extracted regulator's matrix about four times faster than ngspice's Sparse. The default pivoting lost the operating point of one mismatch sample of the schematic at ss_cold, which the stricter thresholds find. The transients run with a time-step ceiling of 20 ns (load step and line step) or 50 ns (start-up), the loop bench's kick with a thousand steps over its window, its two AC sweeps at 50 points a decade, and the dc bench's kick from the op's solution without a second op. The load step's bench also holds a source whose corners put a time point every 1 ns for 800 ns after each load edge, because a 10 ns ceiling read the undershoot 4.5% low at sf_hot with 100 pF. Against the benches before these changes, on the schematic at every corner of the commit that made them, the largest changes were 0.67% in undershoot (ff_hot, 10 pF, higher), 0.07% in overshoot, 1.7% in start-up time, 0.11% in phase margin, 0.01% in dropout and 0.06% in the mismatch samples' VOUT. Steps of 20 mV in the dropout sweep moved dropout by 1.7%, so the sweep keeps 10 mV. The ring ratio moved by 12% of a figure of 2e-5, against its limit of 0.5.

| Bench, at ss_cold on one core | Runs | Time a run (s) |
|---|---|---|
| loop | 6 | 2.0 |
| dc | 31 (30 mismatch samples) | 1.7 |
| iq | 1 | 1.0 |
| dropout | 1 | 9.6 |
| loadstep | 2 | 17.0 |
| linestep | 1 | 5.3 |
| psr | 2 | 0.9 |
| startup | 1 | 15.8 |

The times come from `taskset -c 0 signoff sim signoff/ldo.toml BENCH --corner ss_cold --schematic` on the commit that added the benches, except the dc time, which comes from the commit that confirms each point; on that machine the chained dc bench before it took 0.9 s. The whole specification check of `signoff run` (every bench at seven corners) took 72 s on that commit on an 8-core machine.

## Prediction check

`tests/predict.test` holds the sizer's predictions against the benches on the sized schematic and writes `runs/ldo/predictions.md`. At tt and every load and CL, the loop bench gives GBW (the first downward unity crossing), the least phase and gain margins and the count of crossings below 3 MHz in each direction. The lowest pole pair and the zeros come from a rational fit (`lib/fit.tcl`) of the Tian loop gain from 1 Hz to 3 MHz, with as many poles and zeros as the sizer's model has in that band, never from a pole-zero analysis of the closed loop. The load-step bench at 10 pF gives the branch's idle current (tt, ss_cold, ss_hot, ff_hot), the peak gate currents (tt, ss_cold, ss_hot), and the undershoot and overshoot at tt and at ss_hot, the hot corner of the sizer's width sweep, whose drawn width is the sweep's held point. One more load-step run at ss_hot with 0.1 pF added from VG to VIN is held against the sizer's rise in undershoot for that capacitance. Load regulation comes from the dc bench at tt and ss_cold, and IQ and the unit current of the reference from the iq bench at tt, ss_cold and ff_hot. Each must lie within a factor of 1.41, and a count must be equal. `tests/fit.test` proves the fit on linear decks of known poles and zeros, where a prediction off by a factor of 2 is flagged.

On the commit that added the slew branch's comparisons, every comparison held except two listed misses: the branch's idle current at ss_hot and ff_hot (1.54 and 1.48), because it mirrors the reference's unit current, which misses there for the reason that `runs/ldo/resistor_temperature.md` gives. On that run the undershoot read 0.83 (tt) and 0.80 (ss_hot) of the bench, the peak pull-down 0.78 to 0.90 and the pull-up 0.74 to 0.86, the 0.1 pF loading 1.18 (13.7 mV predicted, 11.6 mV simulated), GBW 1.22, and the phase margins 1.00 to 1.20.

## Rows after extraction

Sign-off judges every row on the netlist that Magic extracts from the whole regulator with resistance and capacitance. The worst figure of every row at every corner, from the sign-off run of the two-core CI run of commit 064f998, which added the layout check (`tclsh bin/cumsize corners` prints it after each sign-off run; a dash marks a corner where the row does not run, and the rows ending in `_tc` carry the resistor coefficients):

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_hot | fs_cold | sf_hot_1v8 | layout |
|---|---|---|---|---|---|---|---|---|---|---|
| iq | at most 10 uA | 3.651 | 4.271 | 2.255 | 6.301 | 3.416 | 4.941 | 2.89 | 5.248 | - |
| dropout | at most 200 mV | 147 | 148 | 186.3 | 121.9 | 144.8 | 145.2 | 142.7 | 145.2 | - |
| pm | at least 45 deg | 65.83 | 64.49 | 68.6 | 64.28 | 70.55 | 67.03 | 66.95 | 62.57 | - |
| gain_margin | at least 6 dB | 34.36 | 32.66 | 33.66 | 35.56 | 33.68 | 33.38 | 33.24 | 34.72 | - |
| stability | at most 0.5 | 0.0001521 | 6.835e-5 | 0.0001811 | 0.0001137 | 0.00105 | 8.085e-5 | 0.0002318 | 9.524e-5 | - |
| undershoot | at most 200 mV | 150.5 | 184 | 156.2 | 173.7 | 121.9 | 180.7 | 132.5 | 178.4 | - |
| overshoot | at most 200 mV | 146.9 | 172 | 142.3 | 157.8 | 116.7 | 163.9 | 126.7 | 169.5 | - |
| load_regulation | at most 100 uV/mA | 10.26 | 14.14 | 16.4 | 16.55 | 9.764 | 15.86 | 8.589 | 13.13 | - |
| vout_mc | at most 3 % | - | 1.304 | 1.3 | - | - | - | - | - | - |
| vout | at most 3 % | 0.03321 | 0.03525 | 0.01211 | 0.08953 | 0.04055 | 0.03173 | 0.04151 | 0.07422 | - |
| startup | at most 100 us | 18.73 | 15.38 | 30.72 | 21.43 | 17.68 | 14.68 | 19.77 | 23.82 | - |
| psr | at most -40 dB | -35.96 | -33.97 | -30.9 | -38.57 | -38.12 | -36.09 | -35.7 | -36.47 | - |
| line_regulation | at most 1 mV/V | 1.18 | 1.178 | 1.299 | 1.656 | 1.483 | 1.337 | 1.136 | 1.343 | - |
| area | at most 30000 um2 | - | - | - | - | - | - | - | - | 29390.0 |
| line_step | none mV | 286.8 | 294.2 | 295.6 | 279.3 | 281.8 | 287.5 | 315.7 | 287.5 | - |
| iq_tc | at most 10 uA | 3.67 | 5.61 | 1.891 | 7.934 | 2.919 | 6.365 | 2.451 | 6.736 | - |
| pm_tc | at least 45 deg | - | - | - | - | - | - | - | 61.31 | - |

Every binding row is met at every corner after extraction, and that run ended `SIGNOFF PASS ldo`. The binding corners are ss_hot for undershoot (184.0 mV, with 100 pF) and overshoot (172.0 mV), ss_cold for dropout (186.3 mV, taken where VOUT is 1% below its value at 1.8 V) and start-up (30.7 us), ff_hot for IQ (6.30 uA, and 7.93 uA with the coefficients) and, among the eight corners, load regulation (16.5 uV/mA; see the crossings below), sf_hot_1v8 for the phase margin (62.6 deg at 1 mA and 100 pF, 61.3 deg with the coefficients) and ss_hot for the gain margin (32.7 dB). Against the run of commit 18906ec, before the shield also covered VG in the pass cell, the core and the mirrors, undershoot rose by 0.2 mV and the phase margin fell by 0.2 deg. The area of the whole layout is 29393 um2, under the 30000 um2 stretch row. `psr` and `line_regulation` are stretch rows and miss, `line_step` has no limit, and all three are printed. The open list holds no row of the specification.

On an earlier sign-off run of the repaired regulator the single-point benches took no gmin stepping, and the operating point of the loop bench at fs_cold and ss_cold, of the line-step bench at ff_cold and of the iq bench at fs_cold came from ngspice's transient fallback after Newton and source stepping failed. The fallback handed the iq bench a false state (-28.9 uA), and the line step read 273.4 mV at ff_cold against 281.8 mV from a true point. The benches now let ngspice's dynamic gmin stepping run where Newton fails, and on the run above no bench fell back to a transient op.

The same benches on the schematic, from `signoff run` on a copy of `signoff/ldo.toml` whose `ldo` cell has no layout, on the commit that started every bench near the schematic's operating point, before the coefficient repair (not run again since):

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_hot | fs_cold | sf_hot_1v8 |
|---|---|---|---|---|---|---|---|---|---|
| iq | at most 10 uA | 4.588 | 5.527 | 2.812 | 8.135 | 4.136 | 5.689 | 4.214 | 6.4 |
| dropout | at most 200 mV | 116.7 | 116.4 | 155.7 | 92.27 | 116.4 | 113.6 | 114.1 | 113.6 |
| pm | at least 45 deg | 57.1 | 58.58 | 61.53 | 57.78 | 63.8 | 60.94 | 57.84 | 54.21 |
| gain_margin | at least 6 dB | 31.51 | 33.88 | 32.34 | 33.52 | 31.08 | 34.59 | 30.31 | 32.18 |
| stability | at most 0.5 | 0.0001185 | 0.0001924 | 0.0001878 | 0.0003892 | 0.0002525 | 7.944e-5 | 0.000198 | 0.0003084 |
| undershoot | at most 200 mV | 136.4 | 169.3 | 139.5 | 161 | 113.7 | 173.2 | 109.1 | 169.5 |
| overshoot | at most 200 mV | 133.8 | 157.6 | 128.6 | 140.3 | 108.9 | 155 | 109.2 | 153.6 |
| load_regulation | at most 100 uV/mA | 12.18 | 15.98 | 11.21 | 19.47 | 11.45 | 18.19 | 9.954 | 15.75 |
| vout_mc | at most 3 % | - | 1.229 | 1.159 | - | - | - | - | - |
| vout | at most 3 % | 0.0371 | 0.03458 | 0.004662 | 0.09245 | 0.04316 | 0.02547 | 0.05263 | 0.07095 |
| startup | at most 100 us | 17.43 | 13.68 | 28.88 | 19.82 | 16.32 | 13.12 | 18.12 | 22.68 |
| psr | at most -40 dB | -36.82 | -34.88 | -33.53 | -39.71 | -38.98 | -36.82 | -36.9 | -37.44 |
| line_regulation | at most 1 mV/V | 1.252 | 1.262 | 1.193 | 1.761 | 1.54 | 1.425 | 1.209 | 1.425 |
| line_step | none mV | 284.6 | 291.6 | 294.7 | 275 | 280.5 | 284.6 | 316.4 | 284.6 |

Extraction adds about 20 mV of dropout at every corner and 15 mV to 26 mV of undershoot, most of both from the diffusion contacts of the pass array, which drop up to 20.7 mV on the source side and 9.9 mV on the drain side at 10 mA (`runs/ldo_pass/straps.md`). At the first sign-off of the whole regulator, with the slew branch idling at 10 unit currents, undershoot missed at ss_hot and sf_hot (204.9 mV at worst), and the branch's idle current was raised to 14 unit currents, which the sizer carried into the layout. `runs/ldo/extraction.md` records the case, the variants tried on the extracted netlist, the extracted capacitance of VG and SN (211.3 fF and 228.3 fF on commit edfd43a, which drew the coefficient repair) and where that netlist's 10075 resistors lie (four in five on VIN and GND). Sign-off counted 9692 resistors on commit 064f998, which added the layout check.

The mismatch samples of `vout_mc` are summarised after each sign-off run by `tclsh bin/cumsize mcstats`, which prints the mean, σ and the margin in σ to the nearer 3% limit of each corner and load beside the sizer's σ. On the extracted run above σ(VOUT) read 6.5 mV at ss_cold and 7.1 mV at ss_hot against predictions of 6.0 mV and 7.4 mV, with at least 5.0σ of margin (5.1 mV and 5.8 mV before the coefficient repair).

The crossings of the specification's ranges are recorded in `runs/ldo/crossings.md`, from runs on the schematic: the loop and load-step benches on the commit that added the slew branch, the dc bench on the commit that merged its confirmed operating points. In those runs every binding row of the three benches held at each crossing, and on the same schematic some crossings bound a row more tightly than the eight corners of `signoff/ldo.toml` did: the phase margin, the gain margin, overshoot, load regulation, the output error and its worst mismatch sample. The crossings have not been run after extraction. After extraction, load regulation is largest at sf, −40 C and VIN = 1.4 V, above its figure at any of the eight corners and within its limit; this comes from a run outside the project's recorded runs, and its figures are not quoted here. sf at 125 C and 1.8 V, which bound the gain margin before the slew branch, stays an eighth corner.

## Resistor temperature coefficients

ngspice writes the body of res_xhigh_po as a resistor whose value is an expression of its own voltage and leaves out the `tc1` and `tc2` of the kit's model, so RREF and RD read their 25 C value at every corner of the rows above (`runs/ldo/resistor_temperature.md`, `tests/resistor.test`). Silicon follows the coefficients, and so does the sizer. The benches whose names end in `_tc` put them back: `blocks/ldo/benches/coefficients.tcl BENCH` reads sign-off's header for the corner (the model files, the resistor corner and the temperature), takes the body factor 1 + tc1·ΔT + tc2·ΔT² with the corner's sheet resistance, scales the body length of every res_xhigh_po instance of the netlist by it, and runs the bench's deck on that copy. The factor is 0.795 at ff_hot, 0.765 at ss_hot and 1.182 at ss_cold.

CI runs two rows with the coefficients on the extracted regulator: `iq_tc` at every corner and `pm_tc` at sf_hot_1v8, where the least margin binds. A two-core CI run that also held `pm_tc` at ff_hot and undershoot with the coefficients at ss_hot and sf_hot took 3579 s, too close to the 60 minutes, so those run outside CI with the rest. Every other row with the coefficients comes from `signoff/ldo_coefficients.toml`, run outside CI at every corner with

    signoff sim signoff/ldo_coefficients.toml iq_tc loop_tc loadstep_tc dc_tc dropout_tc linestep_tc psr_tc startup_tc --corner CORNER

and recorded in `runs/ldo/resistor_temperature.md` after every change of bias, resistor or layout. `tests/coefficients.test` holds the scaled RREF at ff_hot to a hand calculation from the kit's model (365913 ohm in ngspice and by hand on the commit that added this section) and shows that it leaves the flat model by 0.795 at ff_hot and 1.182 at ss_cold while it meets it at tt.

With the coefficients, IQ at ff_hot read 10.59 uA after extraction on the commit that added the bench, above the 10 uA limit. The repair (`runs/ldo/iq_repair.md`) cut MBG from seven unit currents to one, let MPS return one unit current of the branch instead of half of it, raised CCN to 3.6 pF, CD2 to 0.5 pF and the branch's idle current to 15 unit currents, and drew the reference's pMOS mirror at L = 2 um. With the coefficients IQ read 7.93 uA at ff_hot after extraction, 21% under the limit, and the least phase margin at sf_hot_1v8 61.5 deg, on the CI run of commit 18906ec (61.3 deg on that of 064f998, in the table above), and undershoot at ss_hot 171.5 mV (`runs/ldo/resistor_temperature.md`). The sizer, which applies the coefficients, predicts 9.70 uA at ff_hot, and its report lists every predicted row that exceeds a limit under Predicted misses.

## Undershoot over mismatch

Undershoot at ss_hot and sf_hot must hold over mismatch as well: its nominal figure must lie three standard deviations of its mismatch spread below 200 mV. Thirty mismatch samples of the extracted regulator with 10 pF (`signoff sim signoff/ldo.toml loadstep --corner C --at cload=10p --samples 30 --seed 4242`, outside CI, on commit edfd43a, which drew the coefficient repair) read σ = 3.66 mV at ss_hot (173.4 mV to 191.1 mV, nominal 181.6 mV, 5.0σ below the limit) and σ = 3.44 mV at sf_hot (169.7 mV to 185.4 mV, nominal 178.1 mV). Before the repair twelve samples read σ = 7.8 mV and three of them above 200 mV. `runs/ldo/undershoot_mismatch.tcl` ranks the devices by their share: the reference's pMOS mirror (MRP1, MRP2) led at L = 0.5 um and was drawn at L = 2 um, and MRN1, MRP1 and MRP2 now share the lead (`runs/ldo/undershoot_mc.md`).

## Sign-off results

| Cell | Devices and sizes | Area (um2) | DRC | LVS | Wiring capacitance (fF) |
|---|---|---|---|---|---|
| `ldo_pass` | MP, W = 500 um, L = 0.15 um, 100 fingers in 4 rows of 25 | 652.5 | no violation | 1 device and 4 ports match | 238.9 |
| `ldo_cgpair` | MHa, MHb, MLa, MLb, each W = 16.32 um, L = 0.5 um, 4 fingers, in rows ABBAABBA with a dummy at each end | 269.3 | no violation | 4 devices and 7 ports match | 87.4 |
| `ldo_mirrors` | 15 devices in units of 2.06 um at L = 2 um (29 units on VBN), 1.94 um at L = 1 um (4 units on N3) and 4.28 um at L = 2 um (4 units on VBP), MRN1 at the centre of MRN2's eight | 928.3 | no violation | 15 devices and 14 ports match | 129.7 |
| `ldo_core` | 13 devices, M03/M04 in one row A BB AA BB A with dummies, M01/M02 (L = 10 um) stacked between dummies, MS2 and MS4 at L = 20 um | 543.8 | no violation | 13 devices and 13 ports match | 146.3 |
| `ldo_caps` | 8 capacitors in 15 units of cap_mim_m3_1, 17.4 pF in all | 12345 | no violation | 8 devices and 11 ports match | 931.1 |
| `ldo_res` | RREF (73.44 um, a snake of 8 segments, drawn 73.47 um) between two dummy strips, RD (9 um) | 164.5 | no violation | 2 devices and 4 ports match | 3.3 |
| `ldo` | the whole regulator, 207.9 um x 141.38 um | 29393 | no violation | 43 devices and 5 ports match | 1809.0 |

The figures come from the sign-off run of the two-core CI run of commit 064f998, and the LEF check passed there (5 pins, size 207.9 um by 141.38 um, no metal outside a pin or an obstruction). DRC covers the kit's KLayout deck and Magic's full rules, without density and antenna rules. `ldo_caps` and `ldo_res` are extracted with capacitance only (`parasitics = "c"`), because Magic's resistance extraction can fail on cells without transistors, and the other cells and the whole regulator with resistance too. The wiring capacitance of `ldo_caps` includes the coupling that Magic counts between met4 and met3 inside each MIM, about 4% of each capacitor.

The cells take 14903 um2 together, and the assembled regulator 29393 um2, under the 30000 um2 stretch row. The plan's budget gave the pass device about 1500 um2, CM and CB about 12500 um2, the resistors about 500 um2 and the core with its routing about 6500 um2. `ldo_caps` holds every capacitor in 12345 um2, and the channels, rings and the gate shield take the 14490 um2 between the cells. `ldo_caps` failed the kit's met3 and met4 density rules on its own before the coefficient repair (0.21 and 0.28 of clear area against at least 0.4, run outside CI with `density = true`), and was not run so since. The density rules were not run on the whole regulator, and a block that contains it must meet them.

RREF's drawn length is 0.03 um over the schematic's, because the generator draws segment lengths in 0.01 um steps, and it reads 420.03 kohm in ngspice at tt against 419.86 kohm on the schematic (0.04% more). RD reads 52.00 kohm on both. By hand, with the kit's 2000 ohm per square and 588 ohm at each head, RREF is 420.4 kohm and RD 52.02 kohm.

The straps of the whole regulator drop 4.81 mV on VIN and 1.45 mV on VOUT at 10 mA against 5 mV each, and those of the pass array alone 1.69 mV and 1.94 mV (`runs/ldo_pass/straps.md`, from `make straps` on the commit that raised the branch's idle current).

`.ci/run` on a clean clone with an empty HOME, held to two cores (`taskset -c 2,3 .ci/run`), took 2732 s on commit 064f998, which added the layout check, against the 60 minutes that CI may take. The unit tests gave 320 passed, 0 failed. Sign-off of `signoff/ldo.toml` ended `SIGNOFF PASS ldo` there, and `signoff/bootsw.toml` stays `SIGNOFF OPEN` because the switch is not built. Its groups took 2538 s for the specification (every bench at eight corners on the extracted regulator, 60 mismatch samples among them, and the coefficient rows), 39 s for the faults (gm3_refused and shield_removed), 19 s for extraction, 21 s for DRC, 9 s for LVS and 1 s for the LEF, as sign-off printed them. Another CI run held to cores 0 and 1 ran beside it, on the commit before, and took 2742 s. Commit 18906ec took 2673 s, 2489 s of them for the specification. The run before it, on commit 65789dd, also held undershoot with the coefficients at ss_hot and sf_hot and the phase margin with them at ff_hot, swept dropout down to 1.0 V, and gave the single-point benches ten steps of spice3 gmin stepping, after which three runs still fell back to a transient op. It took 3579 s, 3390 s of them for the specification, so those rows moved out of CI. Before the repair, on the commit that drops the inner-net hints from the dc bench's stand-ins, whose extracted regulator held about 7870 resistors against 9692 now and which ran no coefficient rows, CI took 2209 s, 2027 s of them for the specification. The first two-core run on the extracted regulator, before the loop's sweep was thinned and the dc bench's repeated points were dropped, took 2734 s of specification check and 2947 s in all (commit "Build the layouts before the unit tests"). Earlier whole CI runs took 13 s on the commit that added `ldo_cgpair`, 100 s on the commit that added the sizer, 556 s held to two cores on the commit that rewrote the rows with the slew branch, and 690 s held to two cores on the commit that recorded every cell's area (before the top level).

## Files

| Path | Contents |
|---|---|
| `bin/cumsize` | launcher |
| `lib/` | schematic reader and writer, TOML, limits and spec readers, gm/ID tables, small-signal models, the LDO sizer, the comparison of cells with the whole schematic, Magic drawing helpers, launcher commands |
| `blocks/ldo/` | the list of layout cells (`cells.tcl`), xschem schematics, symbol and testbenches with their writers (`ldo_draw.tcl`, `cells_draw.tcl`, `tb_draw.tcl`), shared bench measurements (`benches/`), Magic layout scripts, and KLayout's layout check and picture renderer (`klayout/`) |
| `spec/` | design choices of each block |
| `signoff/` | sign-off configurations (`ldo_coefficients.toml` holds every row with the resistor coefficients, run outside CI), the locked limits, the open list |
| `tests/` | tcltest suites, their inputs (`cases/`, the gm/ID tables among them), planted faults (`faults/`) and the script that damages copies of the layout for the layout check's tests (`layout_check_plant.py`) |
| `doc/design_review.rst` | the design review of the plan and the cases that cover each finding |
| `doc/ldo_topology.md`, `doc/ldo_sizing.md` | the LDO as drawn, and the sizer's report (generated) |
| `runs/` | short reports of recorded runs with their scripts: the topology study, the prediction check, the straps, the net capacitance and the resistor sites after extraction (`resistor_sites.py`), the resistor coefficients, the IQ repair's candidates, and undershoot over mismatch with its device ranking (`undershoot_mismatch.tcl`) |
