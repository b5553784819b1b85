# Pass array and regulator: drop in the VIN and VOUT straps at 10 mA

The pass array and the whole regulator must carry 10 mA with at most 5 mV of drop in each of their VIN and VOUT straps. The drop is measured on the netlists that Magic extracts with resistance (`signoff extract`), at tt and 27 C, on the pass array with its gate at 0 V and 10 mA drawn from VOUT.

## Run

```
make straps
```

`make straps` extracts the pass array and the whole regulator and runs `runs/ldo_pass/straps.tcl` on each, which simulates `tests/cases/straps/CELL_straps.spice` and sorts the pieces of each net. A piece joined to the pin through resistors under 50 ohm only is metal (stripes, straps, vias and the metal side of every contact). The kit's diffusion contact branches in the extraction are above 90 ohm, so everything behind them lies on the device side, with the transistor terminals apart. The script fails when the metal of either net drops more than 5 mV. `tests/straps.test` holds its sorting and its limit on a small netlist.

The runs below are on the layouts of the commit that raised the slew branch's idle current to 14 unit currents, where the sizer draws MP at W = 560 um in 112 fingers (4 rows of 28, 4 met3 stripes of 2.86 um, row pitch 6.6 um).

| Cell | Net | Pieces | Largest drop from the pin |
|---|---|---|---|
| `ldo_pass` | VIN | 40 metal | 1.69 mV |
| `ldo_pass` | VIN | 112 device terminals | 17.30 mV |
| `ldo_pass` | VOUT | 29 metal | 1.94 mV |
| `ldo_pass` | VOUT | 112 device terminals | 10.13 mV |
| `ldo` | VIN | 90 metal | 4.81 mV |
| `ldo` | VIN | 173 device terminals | 20.72 mV |
| `ldo` | VOUT | 26 metal | 1.45 mV |
| `ldo` | VOUT | 112 device terminals | 9.92 mV |

The whole regulator is simulated regulating at VIN = 1.4 V and tt with 10 mA drawn from the VOUT pin and SNS on it (`tests/cases/straps/ldo_straps.spice`). There the VIN metal runs from the pin at the right edge through the met4 plate and its via3 array into the pass array's bus, and its drop of 4.81 mV leaves 0.19 mV of the 5 mV budget. VOUT's 1.45 mV includes the bus carried down to the pin.

## Reading

Both nets meet the 5 mV budget, the whole regulator's VIN with the least room.

Between the metal and the device terminals the extraction places branches of 94 ohm and 188 ohm (the diffusion contacts of inner and end columns, 585 ohm for each licon on p+ diffusion in the kit's extraction rules), with a few paths of hundreds of kilohm in parallel. The contact drop of 10 mV to 21 mV belongs to the device, and every finger carries one column of contacts on each side, so it falls only with a wider pass device. It raises the extracted dropout by about 20 mV and the undershoot with it (`runs/ldo/extraction.md`).

## Hand calculation

VIN path of the pass array, taking the whole met3 bus as the port (the pin label covers it). Two VIN stripes of 2.86 um (met3, 0.047 ohm/sq, so 0.0164 ohm/um) each carry 5 mA and drop a quarter of it at each row.

| Segment | Figure | Drop |
|---|---|---|
| stripe, bus to top row | 3.2 um at 5 mA | 0.26 mV |
| stripe, top row to the second | 6.6 um at 3.75 mA | 0.41 mV |
| stripe, second row to the third | 6.6 um at 2.5 mA | 0.27 mV |
| stripe, third row to the fourth | 6.6 um at 1.25 mA | 0.14 mV |
| via2, about 30 cuts of 3.41 ohm per row and stripe | 0.11 ohm at 1.25 mA | 0.14 mV |
| met2 row strap, 3.7 um from a stripe to the farthest column, 2.15 um wide | 0.21 ohm at about 0.3 mA | 0.06 mV |
| via1, about 6 cuts of 4.5 ohm per column | 0.75 ohm at 0.17 mA | 0.13 mV |
| met1 column and mcon | 0.3 ohm and 0.66 ohm at 0.17 mA | 0.16 mV |
| total | | 1.57 mV |

The column current is 10 mA over the 60 source columns of the four rows. The extracted 1.69 mV is 1.08 times the hand figure. At 540 um in 3 rows the same script read 1.26 mV against 1.17 mV by hand (1.08).
