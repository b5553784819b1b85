# Second review of the plan: runs

The second review found three cases by reading the plan and the specification, and simulated nothing. The runs below are the shortest simulations that decide R1 and R2. R3 cannot be simulated until the layout check exists, and is decided by reasoning in `doc/design_review.rst`.

Every run is ngspice 45 in batch mode with one thread (`set num_threads=1`) and fixed values. You must start each run from `tests/cases/review`, because the `.spiceinit` there sets the kit's compatibility mode (`ngbehavior=hsa`). The same ff_hot deck started from a directory without that file printed 57.0 uA instead of 52.4 uA at VSG = 0.15 V.

## R1: phase margin read at the first crossing

The study netlist is linear and uses ideal controlled sources. A transconductor into a capacitor (1 Gohm in parallel for a DC point) sets GBW = 0.3·ω0. It drives a series RLC section with ω0 = 32 Mrad/s and Q = 4, read through a unity buffer. It is not a model of the LDO.

```
cd tests/cases/review && ngspice -b light_load_open_loop.spice
cd tests/cases/review && ngspice -b light_load_closed_loop.spice
```

The open-loop run sweeps 1 Hz to 1 GHz at 200 points a decade and interpolates each crossing.

| Open loop, `light_load_open_loop.spice` | Frequency | Figure |
|---|---|---|
| unity crossing 1 | 1.716 MHz (0.337·ω0) | margin 84.6 deg |
| unity crossing 2 | 4.307 MHz (0.846·ω0) | margin 53.4 deg |
| unity crossing 3 | 5.363 MHz (1.053·ω0) | margin -22.4 deg |
| phase at -180 deg | 5.093 MHz (ω0) | gain +1.57 dB (1.20) |

The closed-loop run solves the poles with `.pz` and then steps the reference by 1 mV.

| Closed loop, `light_load_closed_loop.spice` | Figure |
|---|---|
| real pole | -9.47e6 rad/s |
| complex pair | +7.36e5 ± j3.22e7 rad/s (5.13 MHz) |
| peak-to-peak output, 1 us to 2 us | 2.34 mV |
| peak-to-peak output, 5 us to 6 us | 44.3 mV |
| peak-to-peak output, 9 us to 10 us | 839 mV |

The figures agree with a calculation from the transfer function. At ω0 the gain is 0.3·Q = 1.2 (1.58 dB) at -180 deg. The normalized characteristic polynomial s³ + s²/Q + s + 0.3 fails the Routh condition, because (1/Q)·1 = 0.25 is less than 0.3, and a loop of this shape would need GBW below ω0/Q = 0.25·ω0 to be stable. The swing grows about 19 times in 4 us, which matches the pair's real part (e^(7.36e5·4e-6) = 19).

Result: **held**. A first-crossing reading gives 84.6 deg on a loop whose closed-loop pair lies in the right half-plane.

## R2: the switch loads the LDO below its minimum

One pfet_01v8 with L = 0.15 um and W = 1000 um in 200 fingers, written in the form of the kit's xschem symbol (instance `X`, kit subcircuit, diffusion areas from W and nf). Source and bulk are at VIN = 1.8 V and the drain at 1.2 V. The gate is stepped below VIN, then swept from VIN to 0.5 V below it to find the 10 uA point. The lib sections used are `ff` and `tt` of `libs.tech/combined/sky130.lib.spice`.

```
cd tests/cases/review && ngspice -b pass_leak_ff_hot.spice
cd tests/cases/review && ngspice -b pass_leak_tt.spice
```

| Gate below VIN (VSG) | ff, 125 C | tt, 27 C |
|---|---|---|
| 0 V | 9.41 uA | 0.0032 uA |
| 0.10 V | 29.9 uA | 0.037 uA |
| 0.15 V | 52.4 uA | 0.110 uA |
| 0.20 V | 92.0 uA | 0.289 uA |
| VSG for 10 uA | 5.1 mV | 0.429 V |

At ff, 125 C and the gate pull-up limit of the plan (150 mV), the pass device carries 52.4 uA, which agrees with the plan's statement that this limit corresponds to about 50 uA. The switch draws about 10 uA at 10 MS/s (1 pC per cycle) and almost nothing with the clock stopped, so 42 uA to 52 uA are left over. Nothing in the plan sinks that current, and it charges VOUT. With the gate exactly at VIN the device still carries 9.4 uA, about the switch's whole draw, so a stronger pull-up cannot remove the surplus and only a load can. At tt, 27 C the same bias gives 0.110 uA, about 500 times less.

How far VOUT rises was not simulated, because the LDO does not exist yet.

Result: **held**, in a stronger form than stated.

## R3: a floating shield passes the layout check

No run. The layout check is not written, and no simulation of the schematic can show what a layout check tests. The case was decided by reading the plan's list of what the check must find (one VG net of the expected length, the finger count, two closed rings on VIN and GND, and met3 coverage of VG on met1 and met2). None of those reads the shield's own net. Result: **held**, by reasoning only.
