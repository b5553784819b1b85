# Pass array: drop in the VIN and VOUT straps at 10 mA

The pass array must carry 10 mA with at most 5 mV of drop in each of its VIN and VOUT straps. This run measures the drop on the netlist that Magic extracts with resistance (`signoff extract`), at tt and 27 C, with the gate at 0 V and 10 mA drawn from VOUT.

## Run

```
make build/ldo/ldo_pass.gds build/ldo/ldo_pass.spice
signoff extract signoff/ldo.toml ldo_pass
cd tests/cases/straps && ngspice -b ldo_pass_straps.spice > straps.out
```

The deck prints the voltage of every piece of every net. The pieces of VIN and VOUT were sorted into device terminals (those named on a transistor in `build/extracted/ldo_pass.spice`), n-well pieces (those named only as a bulk) and the rest, which is the wiring. The run is on the layout of the commit that added this file (W = 1000 um, nf = 200, 4 rows of 50 fingers, 8 met3 stripes of 2.35 um).

| Net | Pieces | Largest drop from the pin |
|---|---|---|
| VIN | 91 wiring | 1.16 mV |
| VIN | 200 device terminals | 9.88 mV |
| VIN | 50 n-well | 0.00 mV |
| VOUT | 53 wiring | 4.92 mV (one piece; the next is 1.3 mV) |
| VOUT | 200 device terminals | 5.88 mV |

VOUT settles at 1.3373 V with VIN at 1.4 V.

## Reading

Between the metal and the device terminals, the extraction places branches of 94 ohm (two per inner source or drain column, 47 ohm in parallel) and 188 ohm (the end columns of each row). These are the diffusion contacts (licon on p+ diffusion, 585 ohm per contact in the kit's Magic extraction rules), not the straps. The one VOUT wiring piece at 4.92 mV is a node inside such a contact network (it reaches the terminals through 6.5 ohm and the metal through 75 ohm to 970 ohm).

The straps themselves stay near 1.2 mV on both nets, so they meet the 5 mV rule with margin. The contact drop of 4 mV to 10 mV belongs to the device. It adds to the dropout, and every sign-off simulation of the extracted netlist carries it.

## Hand calculation

VIN path, taking the whole met3 bus as the port (the pin label covers it):

| Segment | Figure | Drop |
|---|---|---|
| met3 stripes, 4 of 2.35 um, 47 mohm/sq, taps at 4 rows | 0.02 ohm/um over 3.1 um at 2.5 mA and 6.6 um at 1.875, 1.25 and 0.625 mA | 0.65 mV |
| via2, about 25 cuts of 3.41 ohm per row and stripe | 0.14 ohm at 0.625 mA | 0.09 mV |
| met2 row strap between feeds | 0.09 ohm at about 0.16 mA | 0.02 mV |
| via1, about 6 cuts of 4.5 ohm per column | 0.75 ohm at 0.1 mA | 0.08 mV |
| met1 column and mcon (14 cuts of 9.3 ohm) | 0.3 ohm and 0.66 ohm at 0.1 mA | 0.10 mV |
| total | | 0.9 mV |

The extracted 1.16 mV is 1.26 times the hand figure. A bus fed only at its centre would add 0.85 mV, which brackets the extraction from above.

Contact branch of an inner column: 14 contacts of 585 ohm in parallel give 42 ohm, so 4.2 mV at the 100 uA of two fingers. The extraction's 47 ohm gives 4.7 mV, 1.12 times the hand figure. The end-column branch of 188 ohm at 50 uA (9.4 mV) is four times what the same calculation gives for one column of 14 contacts. That is how the extraction divides the contact among terminals, and it is kept because sign-off simulates that netlist.
