# Pass array: drop in the VIN and VOUT straps at 10 mA

The pass array must carry 10 mA with at most 5 mV of drop in each of its VIN and VOUT straps. The drop is measured on the netlist that Magic extracts with resistance (`signoff extract`), at tt and 27 C, with the gate at 0 V and 10 mA drawn from VOUT.

## Run

```
make build/ldo/ldo_pass.gds build/ldo/ldo_pass.spice
signoff extract signoff/ldo.toml ldo_pass
make straps
```

`make straps` runs `runs/ldo_pass/straps.tcl`, which simulates `tests/cases/straps/ldo_pass_straps.spice` and sorts the pieces of each net. A piece joined to the pin through resistors under 50 ohm only is metal (stripes, straps, vias and the metal side of every contact). The kit's diffusion contact branches in the extraction are above 90 ohm, so everything behind them lies on the device side, with the transistor terminals apart. The script fails when the metal of either net drops more than 5 mV. `tests/straps.test` holds its sorting and its limit on a small netlist.

The run below is on the layout of the commit that drew MP at the sizer's width (W = 540 um, nf = 108, 3 rows of 36 fingers, 6 met3 stripes of 2.28 um, row pitch 6.6 um).

| Net | Pieces | Largest drop from the pin |
|---|---|---|
| VIN | 43 metal | 1.26 mV |
| VIN | 108 device terminals | 17.44 mV |
| VIN | 43 device side (n-well and contact nodes) | 0.00 mV |
| VOUT | 27 metal | 1.27 mV |
| VOUT | 108 device terminals | 10.01 mV |
| VOUT | 1 contact node | 8.76 mV |

VOUT settles at 1.2798 V with VIN at 1.4 V.

## Reading

The straps meet the 5 mV budget with margin on both nets, 1.26 mV on VIN and 1.27 mV on VOUT.

Between the metal and the device terminals the extraction places branches of 94 ohm and 188 ohm (the diffusion contacts of inner and end columns), with a few paths of hundreds of kilohm in parallel. The contact drop of 10 mV to 17 mV belongs to the device. At 1000 um (200 fingers) the same network dropped 5.9 mV to 9.9 mV, because each finger then carried 50 uA where it now carries 93 uA. It adds to the dropout of the extracted regulator, which the sign-off simulation of the whole layout (next issue) carries. The schematic's 159.5 mV of dropout at ss_cold leaves 40 mV for it.

## Hand calculation

VIN path, taking the whole met3 bus as the port (the pin label covers it). Three VIN stripes of 2.28 um (met3, 0.047 ohm/sq, so 0.0206 ohm/um) each carry 3.33 mA and drop a third of it at each row.

| Segment | Figure | Drop |
|---|---|---|
| stripe, bus to top row | 3.2 um at 3.33 mA | 0.22 mV |
| stripe, top to middle row | 6.6 um at 2.22 mA | 0.30 mV |
| stripe, middle to bottom row | 6.6 um at 1.11 mA | 0.15 mV |
| via2, about 25 cuts of 3.41 ohm per row and stripe | 0.14 ohm at 1.11 mA | 0.15 mV |
| met2 row strap, 2.3 um from a stripe to the farthest column, 2.15 um wide | 0.13 ohm at about 0.4 mA | 0.05 mV |
| via1, about 6 cuts of 4.5 ohm per column | 0.75 ohm at 0.175 mA | 0.13 mV |
| met1 column and mcon | 0.3 ohm and 0.66 ohm at 0.175 mA | 0.17 mV |
| total | | 1.17 mV |

The column current is 10 mA over the 57 source columns of the three rows. The extracted 1.26 mV is 1.08 times the hand figure. VOUT is drawn as the mirror image of VIN and reads 1.27 mV.
