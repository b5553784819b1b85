# The shield_removed fault on its own: DRC and LVS pass, the layout check fails

The copy was the working tree that became commit 064f998, which added the layout check, with `tests/faults/shield_removed.patch` applied (`patch -p1`). The patch leaves out of `blocks/ldo/magic/ldo.tcl` the met4 shield over VG and the via3 row that ties it to the core's VIN bus. `make build/ldo/ldo.gds` then redrew the top cell only, because the cells were up to date.

    signoff run signoff/ldo.toml --only drc,lvs

    signoff 1.6c: ldo (analog, sky130); logs in build/signoff/ldo
    PASS  lvs          8 of 8 items passed, 6 s
    PASS  drc          7 of 7 items passed, 19 s
            note: density rules run only on cells with density = true
            note: antenna rules are not run
    SIGNOFF PARTIAL ldo (not signed off): 2 passed; not run: lock, pex, lef, spec, rebuilt, goals, faults

LVS passes because the mirrors take VIN from the core's VIN bus on a met3 track of their own, and the shield feeds no device. Before this commit the shield carried VIN to the mirrors, and a copy without it would have failed LVS as well (layout review, L6).

    make check-layout

    layout check: met4 on VIN covers 0.00 of 210.30 um2 of VG on met2 and met3
    layout check: no other net between VG and its shield
    layout check: FAIL: VG without shield at (105.830, 11.700) to (164.300, 76.510) um
    layout check: 1 failures

The same check on the unchanged layout prints `met4 on VIN covers 210.30 of 210.30 um2` and `layout check: PASS`. Sign-off's faults check plants the same patch through the `shield_removed` entry of `signoff/ldo.toml`, rebuilds with `make build/ldo/ldo.gds` and runs `make check-layout`.
