# LDO after extraction

The whole regulator is assembled by `blocks/ldo/magic/ldo.tcl` from its six cells and signed off on the netlist that Magic extracts with resistance and capacitance (`signoff run signoff/ldo.toml`, parasitics "rc"). Every bench runs on that netlist at every corner, and this page records what the extraction moved.

## Net capacitance

The wiring capacitance of the two nets that set the load step, from `tclsh runs/ldo/netcap.tcl build/extracted/ldo.spice VG SN` after `signoff extract signoff/ldo.toml ldo`, on the commit that raised the branch's idle current to 14 unit currents:

| Net | Total (fF) | To ND | To SNS | To VIN | To GND | To VOUT | To others |
|---|---|---|---|---|---|---|---|
| VG | 232.8 | 89.6 | | 61.0 | 27.0 | 16.1 | 39.1 |
| SN | 200.9 | | 134.9 | | 27.2 | | 38.8 |

On commit edfd43a, which drew the coefficient repair, with MP at 500 um, CCN at 3.6 pF and CD2 at 0.5 pF, the same script read 211.3 fF on VG (89.5 fF to ND, 46.5 fF to VIN, 23.4 fF to SNS and 22.3 fF to GND) and 228.3 fF on SN (161.0 fF to SNS, 29.6 fF to GND). On the working tree that became commit 064f998, which added the layout check and whose shield also covers VG inside the pass cell, the core and the mirrors, it read 213.38 fF on VG (89.46 fF to ND, 49.12 fF to VIN, 23.43 fF to SNS and 21.83 fF to GND) and 228.60 fF on SN. The rest of this section describes the earlier commit.

Most of VG's figure to ND and SN's to SNS lies inside CD and CCN. Magic counts the met4 top plate over the met3 bottom plate of every MIM at 84.03 aF/um2 of area and 70.52 aF/um of edge (the kit's extraction rules), about 4% of each capacitor. By hand, CD's two squares of 22.17 um give 82.6 fF of area and 12.5 fF of edge, 95.1 fF against the 89.6 fF extracted (0.94), and CCN's two squares of 27.20 um give 124.3 fF and 15.3 fF, 139.6 fF against 134.9 fF (0.97). Those parts add to the capacitors and do not load VG or SN towards a supply.

What loads VG towards the supplies is about 104 fF (VIN, GND and VOUT). Inside `ldo_caps` VG lies on the met4 top plates of CD and CD2, where no met4 shield can pass, so the shield covers VG from the edge of that cell on. The met4 shield over VG's route accounts for about 15 fF of the 61 fF to VIN by hand (the met3 lane of 0.44 um over 69.5 um under met4 at 84.03 aF/um2 and 70.52 aF/um of edge, and the met2 run of 1.4 um over 54 um under met4 at 20.33 aF/um2); the rest lies inside the pass array and the core, where the gate fingers run beside the VIN source straps. The plan's sensitivity of about 10 mV of undershoot for every 0.1 pF on VG puts about 10 mV of the rise below on that load. SN's 27 fF to GND is 1% of CCN and moves nothing that the benches read.

## Undershoot: the one row that missed

The first sign-off of the whole regulator, with the branch idling at 10 unit currents (commit "Hold every row after extraction"), met every binding row at every corner except undershoot:

| Corner, CL | Schematic (mV) | Extracted (mV) |
|---|---|---|
| ss_hot, 10 pF | 179.8 | 204.9 |
| ss_hot, 100 pF | 173.1 | 202.1 |
| sf_hot, 10 pF | 182.7 | 201.4 |
| every corner | | 18 to 29 more than the schematic |

Dropout rose by 18.5 mV to 20.9 mV at every corner on the same run, which points at the pass array rather than at VG. The diffusion contacts of the pass array (585 ohm for each licon on p+ diffusion in the kit's extraction rules) drop up to 20.7 mV between the VIN metal and the source terminals and 9.9 mV between the drain terminals and the VOUT metal at 10 mA (`make straps`), while the straps themselves stay under 5 mV. During the load step the drain side appears at once in VOUT, and the source side degenerates the pass device, so VG must swing further. Together with VG's wiring load they account for the rise.

The contact resistance is fixed by the pass width, because every finger carries one column of contacts on each side, so the sizing was mended instead. Each variant below edited the extracted netlist of ss_hot with 10 pF and ran the load-step bench on it (`ngspice -b` on a copy of sign-off's deck, outside CI):

| Variant | Undershoot (mV) |
|---|---|
| as drawn, idle 10 | 204.9 |
| CCN 4 pF | 199.7 |
| CCN 5 pF | 196.5 |
| MCN with 15 fingers | 205.2 |
| CD2 doubled | 202.5 |
| MSN with 14 fingers, MPS as drawn | 192.1 |
| idle 14 (MSN 14, MPS 7) | 193.5 |
| idle 16 (MSN 16, MPS 8) | 189.1 |
| idle 18 (MSN 18, MPS 9) | 185.6 |

The branch's idle current moves undershoot most for the least area. At 14 unit currents the same edit cost 4.9 deg of the least phase margin at sf_hot_1v8 (62.7 deg to 57.9 deg at 1 mA and 100 pF) and added four unit currents, about 0.9 uA at ff_hot, to IQ. The spec then asked for `branch_idle 14`, and asks for 15 since the coefficient repair (`runs/ldo/iq_repair.md`). The sizer then also widened MCN, M5 to M7 and the pass device (560 um in 112 fingers, for the dropout margin at the higher gate floor that MPS holds), and the cells and the top level were redrawn from the new schematic without an edit.

## Where the resistors lie

`$PYTHON_EXE runs/ldo/resistor_sites.py build/ldo/ldo.gds build/signoff/ldo.extract.ldo/cells/ldo/rc/flat.res.ext build/extracted/ldo.spice` places every resistor of the extracted netlist, and every resist line of Magic's resistance extraction before its reduction, in the cell whose placed outline holds its nodes. It reads Magic's node positions in the unit that the `.res.ext` file states (5 nm here) and refuses a node outside the top cell. On commit edfd43a, which drew the coefficient repair:

| Site | Resistors | VIN | GND | VOUT | VG | Other nets | Before reduction |
|---|---|---|---|---|---|---|---|
| ldo_core | 3550 | 2202 | 994 | 0 | 43 | 311 | 7272 |
| ldo_pass | 3272 | 2126 | 566 | 283 | 297 | 0 | 8301 |
| ldo_mirrors | 1640 | 48 | 1368 | 0 | 6 | 218 | 5933 |
| ldo_caps | 780 | 0 | 734 | 1 | 4 | 41 | 13095 |
| ldo_cgpair | 407 | 0 | 42 | 0 | 0 | 365 | 4066 |
| ldo_res | 304 | 0 | 302 | 0 | 0 | 2 | 1396 |
| top level | 122 | 46 | 60 | 0 | 11 | 5 | 49 |
| total | 10075 | 4422 | 4066 | 284 | 361 | 942 | 40112 |

The total agrees with the 10075 resistors that sign-off's extraction check counted in the same netlist. On commit 064f998, which moved the mirrors' VIN track and widened the shield, sign-off counted 9692; the table was not rerun there. Four in five resistors lie on the supplies, VIN in the core and the pass array and GND in every cell. The capacitor plates give most of the lines before reduction (13066 of them on GND inside `ldo_caps`), but Magic reduces them to a few hundred. The signal nets hold fewer than one resistor in ten.

The count after reduction moves with small changes of the layout. On commit 956ab82 the same script read 7865 resistors (ldo_core 3271, ldo_pass 2105, ldo_mirrors 1615, ldo_cgpair 405, ldo_res 255, the top level 142 and ldo_caps 72), and on two candidates of the repair that differ from the drawn design by one or two branch units 8482 and 9796 (`runs/ldo/iq_repair.md`, c6 and c7), mostly in the GND of `ldo_caps` and the VIN of `ldo_pass`. Before reduction all four read between 40112 and 40896 lines.
