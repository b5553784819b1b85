Design review
=============

The first block of cumsize is a capacitor-less push-pull flipped-voltage-follower
LDO on SKY130 that regulates 1.2 V from 1.4 V to 1.8 V for loads of 50 uA to 10 mA
and 10 pF to 100 pF. It follows Fig. 2 and Fig. 7 of "A push-pull FVF based LDO
voltage regulator with slew rate enhancement at the gate of power transistor". The
second block is a bootstrapped nMOS sampling switch on a 2 pF hold capacitor at
10 MS/s, supplied by the LDO.

The first review of the plan had only the requirements and the plan. It worked
concrete cases through the plan's equations and through single-device ngspice runs
on the kit's models. The block itself was not simulated, because none existed. The
figures of DR1 to DR14 come from that review, whose runs are not recorded in this
repository. The plan was then corrected, and no limit was eased.

Each finding is listed with the step of the order of work that builds what covers
it. Steps 1 to 3 are built: the two central cells, the gm/ID tables and the LDO
schematic with its sizer. The findings that the sizer now covers name its report,
``doc/ldo_sizing.md``, which ``make size`` writes and ``make test`` rebuilds
(``make check-sizing``), and the operating-point test ``tests/ldo.test``, which
runs an ``.op`` of the sized schematic at tt and ss_cold. The benches of step 4
exist now: eight testbench schematics run by ``signoff run`` on the sized
schematic at every corner, the tests of their measurements on linear loops
(``tests/measure.test``), the rational fit (``tests/fit.test``) and the prediction
check (``tests/predict.test``, which writes ``runs/ldo/predictions.md``). The
figures below come from the ``signoff run`` of the commit that added the benches.

.. list-table:: Steps of the order of work
   :header-rows: 1
   :widths: 8 92

   * - Step
     - Work
   * - 1
     - Pass-device array in its rings and a common-centroid common-gate pair through
       layout and sign-off in CI, with the repository skeleton and this table
   * - 2
     - gm/ID tables and their check
   * - 3
     - LDO schematic and sizer
   * - 4
     - LDO testbenches on the schematic, and the prediction check
   * - 5
     - Rows closed on the schematic at every corner, and the crossings run
   * - 6
     - Whole LDO layout, layout check, and sign-off after extraction
   * - 7
     - Faults
   * - 8
     - Datasheet, CACE and the own runner, and Monte Carlo
   * - 9
     - Views (symbol, LEF, Verilog-A model, datasheet document)
   * - 10
     - Bootstrapped switch on the schematic
   * - 11
     - Next release (switch layout, pnp_05v5 reference, 1.8 V to 1.5 V variant)

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (step)
   * - DR1
     - tt, VIN 1.6 V, 10 pF, 50 uA to 10 mA in 200 ns. VG must fall 0.38 V while
       the load capacitor allows only 2 pC of deficit. A drive of twice the
       quiescent current gives 1 uA to 2 uA where about 16 uA is needed at
       C2 = 1.8 pF, and 0.6 uA of pull-up where the overshoot needs 2.2 uA.
     - Undershoot and overshoot rows missed
     - Dynamic class-AB boost with at least 40 uA of peak pull-down and 5 uA of
       peak pull-up at ss_cold, reached within 100 mV of excursion, with IQ
       unchanged. The sizer predicts both by charge integration.
     - Sizing report, table Load step: the peak pull-down (MBG and M12) and pull-up
       (M7) at 100 mV of excursion and the charge-integrated excursions at every
       corner (3). Not met: the report predicts a few uA of pull-down at ss_cold,
       an order below 40 uA, and the topology study outside the project measured
       15 uA to 23 uA before CF was added (``runs/ldo/topology_study.md``). The
       ``loadstep`` bench now reads 34.9 uA of peak pull-down and 11.2 uA of pull-up at
       ss_cold with 10 pF over the whole step, where the undershoot passes 100 mV,
       and 225 mV to 406 mV of undershoot over the corners (4, 5), out of reach
       after three recorded attempts (``runs/ldo/attempts.md``). The slew branch
       (attempt 4) meets the row at every corner. Its review (S3) dropped the
       peak-drive budget in favour of the row itself, so the 40 uA and 5 uA are
       no longer held; the sizer predicts the peaks instead (5a)
   * - DR2
     - tt, 2 mm pass device, ΔVG = 0.38 V from 50 uA to 10 mA, gmp·ro = 7.6 at
       10 mA. A 60 dB loop gain leaves a gain of 132 from SNS to VG, so VOUT moves
       2.9 mV over 9.95 mA (290 uV/mA, and 213 uV/mA at ss_cold).
     - Load-regulation row missed
     - DC gain from SNS to VG of at least ΔVG/0.5 mV at every corner (about 58 dB
       at tt), which puts the loop gain at 10 mA at 70 dB to 75 dB. The sizer
       predicts the regulation at every corner.
     - Sizing report, table Load regulation, at every corner (3). The ``dc`` bench
       reads 13.1 uV/mA at tt and 12.1 uV/mA at ss_cold against predictions of
       12.6 and 16.3 (``tests/predict.test``, within 1.41), and at most 22.1 uV/mA
       over the corners (4)
   * - DR3
     - ss_cold, 10 mA, dropout taken where VOUT is 1% low. 1000 um gives 95 mV to
       135 mV and 750 um gives 130 mV to 165 mV, so halving a 1.5 mm to 2 mm
       device stays under 200 mV.
     - pass_half_width fault cannot fail, and the faults check breaks CI
     - The pass device is the smallest width that meets dropout with 25% margin
       (150 mV) at ss_cold with the real gate floor and holds load regulation at
       1.4 V. The sizer prints dropout at W and W/2. If another row forces twice
       that width, the fault is listed as a miss. A stricter dropout definition
       chosen only to catch the fault was rejected.
     - Sizing report, table Pass device and dropout, at W and W/2 at every corner,
       with the gate floor (3). Then the ``dropout`` bench at ss_cold with and
       without the patch (4), and the fault's sign-off run (7)
   * - DR4
     - ss, VIN 1.4 V. σ(VOUT) = 10 mV puts the 36 mV limit at 3.6σ, so 12% of
       400-sample runs fail, and 25% with 4 mV of systematic error. The VREF buffer
       pairs were left out of the budget.
     - vout_mc row missed in the 400-sample run
     - Systematic error at most 4 mV at every corner and σ at most 7.5 mV with the
       buffer pairs included, predicted pair by pair from the kit's mismatch
       coefficients.
     - Sizing report, table Output accuracy, σ(VOUT) pair by pair at every corner,
       the buffer pairs included (3). Then ``cumsize mc ldo -vin 1.4 -runs 40
       -seed 11`` printing mean, σ and margin in σ for each ss corner and load, and
       ``make mc-full`` (8)
   * - DR5
     - tt, 10 mA, 10 pF. The open-loop pair has Q near 0.13, while ``.pz`` on the
       Tian-probed netlist returns the closed-loop pair with Q of 0.8 to 1.2, 6 to
       9 times off.
     - Prediction check fails a correct design
     - Q and the zeros come from a copy opened for AC (1 GH from VOUT to SNS,
       source through 1 F, SNS input load copied onto VOUT), or from a fit of
       equation (3) to the Tian loop gain.
     - ``tests/fit.test``: three-pole loops of known Q (0.7 and 4) recovered by the
       rational fit, a factor of 2 flagged (4). ``tests/predict.test``: the lowest
       pair of the Tian loop gain at tt, fitted with the model's numbers of poles and
       zeros below 3 MHz, against the sizer's Q (ratio 1.01 to 1.02) (4)
   * - DR6
     - Track with the input at 1.2 V. VGS of 1.0 V puts the gate at 2.2 V, and with
       the bulk on the substrate VGB and the discharge device's VDB pass 1.95 V.
     - vgs_track and stress rows contradict, switch blocked
     - Switch and every nMOS on a boosted node in isolated p-wells over deep
       n-well on VDD. The switch p-well follows the input in track and goes to GND
       in hold, discharge p-wells are tied to their sources, and the discharge path
       is cascoded.
     - ``boost`` bench sweeping the input from 0 V to 1.2 V with bulk terminals probed,
       printing the largest terminal-pair voltage (10)
   * - DR7
     - The VG label is dropped or renamed. The check finds no VG shapes, hence no
       gaps, and exits 0 with no shield drawn.
     - Silent pass of the layout check
     - The check passes only after it finds exactly one VG net within 5% of the
       drawn length, the schematic's finger count and two closed rings, and it
       prints those counts.
     - The check's tests on copies with the label removed, the pass cell renamed, a
       ring cut, the shield cut, an empty top cell and a truncated file, each of
       which must fail (6): ``tests/layout_check.test``, whose copies
       ``tests/layout_check_plant.py`` makes
   * - DR8
     - tt, 10 mA, 100 pF, gmp = 99 mS, C2 = 1.85 pF. Equation (1) predicts 120 deg
       at gm3 = 0.6·gm2 and under 45 deg only near 10·gm2, because gmp is 69 times
       its value at 50 uA.
     - gm3_high fault catches nothing
     - The patch sets gm3 where the sizer predicts under 35 deg at 10 mA (about 15
       to 20 times gm2), confirmed by ``signoff sim`` on the patched copy. If no
       drawable size fails, the fault is a listed miss.
     - The gm3_high fault's sign-off run (7)
   * - DR9
     - ff_hot, 50 uA. A weak-inversion reference scales with T/R, 1.95 times there
       (res_xhigh_po falls from 1990 to 1352 ohm/sq), so IQ is about 8.4 uA, not
       6.5 uA. A strong-inversion reference would reach 13 uA.
     - Budget wrong, still under 10 uA
     - Budget corrected, weak-inversion reference kept.
     - Sizing report, table Bias and quiescent current: the unit current and IQ at
       every corner, from the reference solved on the tables and the kit's resistor
       model (3). Then the ``iq`` bench at ff_hot (4, 5)
   * - DR10
     - C2 of a 2 mm pass device is 1.8 pF to 1.9 pF, not 3 pF to 5 pF.
     - Drive and stability estimates off
     - Plan corrected. C2 is taken from the Cgg/W column of the tables.
     - C2 in the sizing report, taken from the tables (3), and ω0 and ωz2 in the
       prediction check (4)
   * - DR11
     - ss_cold. A diode-connected common-gate pMOS on SNS with L = 1 um leaves
       60 mV for its nMOS sink.
     - Sink leaves saturation
     - Those devices use L of 0.5 um or less (100 mV at 0.5 um).
     - Headroom lines of the sizing report at ss_cold and ff_hot, at 50 uA and
       10 mA (3), and the test ``ldo-op-ss-cold``, which prints each device's region
       from ngspice at ss_cold (3). Then the ``dc`` bench at ss_cold (4, 5)
   * - DR12
     - The dropout sweep with an ideal 10 mA sink has no operating point near
       VIN = 1.0 V (argued, not run).
     - Dropout bench cannot converge
     - 120 ohm load, 10 mA at 1.2 V.
     - The ``dropout`` bench loads VOUT with 1.2 V/iload (120 ohm at 10 mA) and
       runs cleanly at every corner, 84 mV to 143 mV (4)
   * - DR13
     - The CI budget of about 41 minutes on 2 cores assumes 9 s of CPU a run and is
       not measured.
     - CI may run past its 60-minute limit
     - No design change. The first sign-off run records each bench's time, and the
       budget is measured again with the whole LDO laid out.
     - The first sign-off run's report (1), and again after sign-off of the whole
       LDO (6). The first CI run with sign-off of the two cells of step 1 took
       13 s on 2 cores, with no testbench yet.
   * - DR14
     - 50 uA, 100 pF, RL near 13 kohm, gm2 = 10 uS, gmp = 1.4 mS, C2 = 1 pF give
       ω0 = 1.2e7 rad/s. Q is about 15 from the coefficients of equation (1) and
       about 500 from equation (4) as printed. Condition (6) and Q < 0.5 are two
       decades apart in the published design too.
     - Q < 0.5 cannot be met at the lightest load
     - The sizer evaluates Q < 0.5 at 50 uA with 10 pF and 100 pF, reports both
       expressions and whether the condition is met, and refuses only outside the
       gm3 window. Stability is judged by the simulated phase margin.
     - Sizing report, section Loop: Q by both expressions at 50 uA with 10 pF and
       100 pF, reported as missed (3). Then the prediction check of Q against the
       open-loop simulation (4)

Equations (1), (3), (4) and (6) are those of Section 2.2 of the published design.

Second review
-------------

A second review read the plan and the specification and found three cases. It
simulated nothing. Each case was then put to the shortest simulation that can
decide it, except R3, which no simulation can show before the layout check exists.
The decks are in ``tests/cases/review``, and you must start them from that
directory, because its ``.spiceinit`` sets the kit's compatibility mode. The
commands and everything the runs printed are in ``runs/review/second_review.md``.
All three cases held.

.. list-table:: Figures of the second review
   :header-rows: 1
   :widths: 34 40 26

   * - Run (deck in ``tests/cases/review``)
     - Figure
     - Value
   * - ``light_load_open_loop.spice``
     - loop margin at the unity crossings (1.72, 4.31, 5.36 MHz)
     - 84.6, 53.4, -22.4 deg
   * - ``light_load_open_loop.spice``
     - gain where the phase crosses -180 deg (5.09 MHz)
     - +1.57 dB
   * - ``light_load_closed_loop.spice``
     - closed-loop complex pair
     - +7.36e5 ± j3.22e7 rad/s
   * - ``light_load_closed_loop.spice``
     - peak-to-peak output after a 1 mV step (1 us, 5 us, 9 us windows)
     - 2.34 mV, 44.3 mV, 839 mV
   * - ``pass_leak_ff_hot.spice``
     - pass-device current, VSG = 0, 0.10, 0.15, 0.20 V (ff, 125 C)
     - 9.41, 29.9, 52.4, 92.0 uA
   * - ``pass_leak_tt.spice``
     - pass-device current, VSG = 0, 0.10, 0.15, 0.20 V (tt, 27 C)
     - 0.0032, 0.037, 0.110, 0.289 uA

R1. Phase margin read at the first crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: At 50 uA and 10 pF with C2 = 1 pF, gm2 = 10 uS, gmp = 1 mS and
   RL = 13 kohm, the plan's expressions give ω0 = 32 Mrad/s and Q = 4 (τ1 much
   larger than τL). This is the complex pair of equation (3) in Section 2.2.1 of
   the published design. With GBW = 0.3·ω0 the gain first reaches unity with
   85 deg of margin, then peaks to 0.3·Q = 1.2 at ω0, where the phase is -180 deg.
   A measurement taken at the first crossing passes the pm row.
:Result: Held. ``light_load_open_loop.spice`` finds three unity crossings with
   a least margin of -22.4 deg, and ``light_load_closed_loop.spice`` finds a
   right-half-plane pair at 5.1 MHz whose swing grows 19 times every 4 us.
:Severity: Silent pass of the binding pm row on an oscillating regulator. The
   planned ``gain_margin_db`` would read -1.6 dB here, but no row gates on it.
:Fix: Define ``pm_deg`` over every crossing and add two failure conditions to the
   loop bench (rule below). Note that a conditionally stable loop also fails,
   which is intended because the loop gain moves with load.
:Covered by: The ``loop`` bench, whose margin lines (``blocks/ldo/benches/margins.ngspice``)
   read every crossing. ``tests/measure.test`` runs the same lines on
   ``light_load_open_loop.spice`` and reads -22.43 deg and -1.57 dB (4). On the
   schematic the row is met at every corner, load and CL, least 90.5 deg, and at
   every crossing of ``runs/ldo/crossings.md`` (5). It closes after extraction in
   step 6.

R2. The switch loads the LDO below its minimum
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: The LDO is specified from 50 uA, but the switch draws about 10 uA
   at 10 MS/s (1 pC per cycle) and almost nothing with the clock stopped. At
   ff_hot the gate pull-up only has to reach 150 mV below VIN, where the pass
   device still conducts about 50 uA. Nothing sinks the difference, so VOUT will
   charge out of its 3% band.
:Result: Held, in a stronger form. A 1000 um pass device carries 52.4 uA at
   ff, 125 C with VG 150 mV below VIN, and 9.4 uA with VG exactly at VIN
   (``pass_leak_ff_hot.spice``). How far VOUT rises was not simulated, because
   the LDO does not exist yet.
:Severity: The supply leaves its band at ff_hot, so the switch's rows, held at
   1.2 V, do not describe the supplied switch. A stronger pull-up cannot mend it,
   because the leakage with VG at VIN is already about the switch's whole draw.
:Fix: A minimum load on the switch's supply and a ``boost`` bench supplied by the
   LDO netlist (rule below).
:Covered by: The ``boost`` bench on the LDO netlist at ff_hot, at 10 MS/s and
   with the clock stopped (10).

R3. A floating shield passes the layout check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: The met3 shield is drawn in full over VG, but its via to VIN is
   left out. The check as planned tests met3 coverage of VG, the VG length, the
   finger count and the ring nets, and none of these reads the shield's own net.
   A floating met3 shape of legal width and spacing breaks no DRC rule, and LVS
   compares devices, of which the shield has none. The shield then stops holding
   VG's coupling to VIN while every check passes.
:Result: Held, by reasoning only, when it was raised. The layout check that was
   then built traces every met4 shape over VG to the VIN pin, and its test copy
   with the shield's via3 removed fails with the shield's net named.
:Severity: Silent pass of the layout check. The planned shield_removed fault
   leaves the shield out entirely, so coverage catches it, but a floating shield
   is not caught.
:Fix: A connectivity trace of the shield in the layout check (rule below).
:Covered by: The layout check and its tests (6), and the shield_removed fault (7):
   ``make check-layout``, the ``shield_via`` copy in ``tests/layout_check.test``
   and the ``shield_removed`` fault in ``signoff/ldo.toml``.

Rules for the build
~~~~~~~~~~~~~~~~~~~

Each part must follow its rule when it is built. The listed rows stay in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 68 26

   * - Case
     - Rule
     - Open rows
   * - R1
     - ``loop.pm_deg`` is the least phase margin over every unity-gain crossing of
       the loop gain. The loop bench fails when the gain is above 0 dB at any
       frequency where the phase crosses -180 deg, and when the open-loop copy
       built for the prediction check has a right-half-plane pole.
     - ``ldo:spec:pm``
   * - R2
     - The switch's supply carries a fixed load, counted as load and not in the
       LDO's IQ. It is never below 50 uA, and never below the pass device's current
       at the gate pull-up limit at ff_hot for the sized width (52.4 uA at 1000 um
       and 150 mV in ``pass_leak_ff_hot.spice``). The boost bench takes the LDO netlist as its supply and runs at
       ff_hot both at 10 MS/s and with the clock stopped.
     - ``bootsw:spec:vgs_track``, ``bootsw:spec:stress``
   * - R3
     - The layout check traces every shield shape that covers VG to the net labelled
       VIN through drawn vias and metal, and counts only metal on VIN as shield. A
       test copy with the shield's VIN connection removed must fail. The shield is
       met4 as drawn, not the met3 of the plan.
     - None: met by ``make check-layout`` and ``tests/layout_check.test``

Third review
------------

A third reviewer, given the requirements and the plan after the second review,
worked the sizer, the benches and the new rows through a five-node small-signal
model built from single-device runs of a 1000 um pass device at tt, with
gm1 = gm2 = 10 uS, R1 = R2 = 20 Mohm, C2 = 1 pF and C1 = 50 fF assumed. Its runs
are not recorded in this repository. All five findings were accepted and the plan
carries the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (step)
   * - R4
     - 50 uA, 100 pF, RL = 9.7 kohm puts the output pole near 164 kHz while 2 pF
       of CM gives GBW = 796 kHz. The loop gain near ω0 is about GBW·RL·CL = 4.9,
       and the model reads -66 deg and -13 dB with a closed-loop pair in the right
       half-plane.
     - pm and gain_margin rows missed at the lightest load
     - The sizer's model carries the real compensation path and prints GBW·RL·CL,
       its margins at every load and CL, and the gm3 bound that 45 deg sets at
       50 uA. The area budget carries CM at up to 12000 um2.
     - Sizing report, section Loop: GBW·RL·CL, phase and gain margin and
       closed-loop right-half-plane poles of the model at every corner, load and
       CL, and the gm3 bound at tt and ss_cold (3). The drawn regulator damps
       the pair with CD and RD instead (topology change 1 below). Then the
       ``loop`` bench at 50 uA with 10 pF and 100 pF (4)
   * - R5
     - At 10 mA the sizer's resistive RL was 53 ohm against 95 ohm on a bench
       with a current sink, so Q read 0.14 against 0.26.
     - Prediction check fails a correct design
     - RL is the pass device's ro in parallel with the common-gate input
       resistance, the load form of the benches.
     - The model in ``lib/ldo.tcl`` loads VOUT with the pass device's gds and the
       sense pin's gm(MHb) + gm(MLa), with no VOUT/IL term, and the report's
       GBW·RL·CL uses the same RL (3). Then the prediction check at 1 mA and
       10 mA (4)
   * - R6
     - 50 uA, 100 pF, CM 22 pF, gm3 0.5 uS. ngspice finds zeros at -7.5e6 and
       +4.39e7 rad/s where the published forms give -9.1e6 and +7.26e8.
     - Prediction check fails on the zeros
     - Predictions come from the roots of the full model's numerator, the
       published forms beside them.
     - Sizing report, section Loop: published zeros beside the model's (3).
       ``tests/fit.test`` recovers the zeros of the three-node model with gm3 and
       the CM feed-forward, and flags the published +7.26e8 rad/s (4).
       ``tests/predict.test`` holds the model's zeros against the fit at tt (4)
   * - R7
     - ngspice stops the ``.pz`` of the copy opened by 1 GH and 1 F with
       "Pole-zero iteration limit reached", and with 1 H the inductor closes an
       unstable DC loop.
     - Prediction check checks nothing or fails a correct design
     - Q and the zeros come from a rational fit to the Tian loop gain only.
     - No ``.pz`` is used. ``tests/fit.test`` proves the rational fit on linear
       netlists, and ``tests/predict.test`` takes Q and the zeros from it (4)
   * - R8
     - 50 uA, 100 pF, CM 25 pF, a second-stage pole at 8 MHz. The inner CM loop
       has an open-loop pair at +0.16e6 ± j8.4e6 rad/s, the Bode plot reads
       92.5 deg and 134 dB, and the closed loop rings at 1.37 MHz.
     - pm and gain_margin pass an oscillating regulator
     - Binding stability row ``loop.ring_ratio`` at most 0.5, from a small load
       kick at every load, CL and corner.
     - The sizer's model keeps the CM loop closed and counts closed-loop
       right-half-plane poles (3). The topology study outside the project met
       this case with the current-buffer compensation and dropped it
       (``runs/ldo/topology_study.md``). The ``loop`` bench's ring ratio
       (``blocks/ldo/benches/ring.ngspice``) reads 49.8 on the linear model of this
       case, whose margins read 92.5 deg and 116 dB (``tests/measure.test``), and at
       most 0.0014 on the schematic (4)

Review of the drawn topology
----------------------------

The schematic departs from the plan in the five ways that ``doc/ldo_topology.md``
lists (gate damping, the slew path reduced to M12, the two-stage VREF buffer, the
start-up, and CF into GmL). One reviewer, given only the requirements, the plan,
that page, the sizing report and the limits, worked cases through single-device
ngspice decks and hand calculations at ss_cold and ff_hot. The reviewer read the
page before CF was added to it, and proposed the same coupling in C2. The decks
are not recorded in this repository. No finding eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by (step)
   * - C1
     - ss_cold: MLb runs at gm/ID = 20.8, so its current rises ten times per
       109 mV of gate drive. With gm3 at its ceiling gm2/2 = 12.4 uS, M12 idles at
       0.60 uA and reaches about 5 uA at 100 mV of undershoot (deck). 40 uA needs
       242 mV of drive, plus 218 mV of VR droop for MR to supply it.
     - DR1 budget missed, which causes C2
     - None in the topology as first drawn: any pull-down that adds gm at rest is
       capped by the gm3 window. The study's class-B booster set up a limit cycle.
       Fixed by the slew-enhancement branch, whose coupling capacitor CCN adds no
       DC transconductance (S1 to S4 below).
     - ``loadstep`` bench, with the branch: undershoot met at every corner, worst
       182.4 mV at sf_hot with 10 pF (5a)
   * - C2
     - ss_cold, 50 uA to 10 mA, real MP with CD and RD and a behavioural drive:
       220 mV at 10 pF with ideal VR and VGL, 223 mV with VR as a node, 431 mV
       with VGL pulled down only by MBL; 103 mV with the plan's 40 uA drive.
     - Undershoot row missed at 10 pF and 100 pF
     - Fix C1. VGL is coupled to SNS by CF, which the study measured at 307 mV
       (10 pF) and 264 mV (100 pF) at ss_cold, and the slew branch closes the row.
     - ``loadstep`` bench at ss_cold: 142.8 mV (10 pF) and 143.5 mV (100 pF) (5a)
   * - C3
     - ff_hot, 10 pF: moving VG by 0.58 V in 200 ns takes about 12 uA into CD
       (hand). Overshoot 182 mV with CD and RD against 124 mV without (deck).
     - Overshoot row at ff_hot keeps about 18 mV in an optimistic model
     - Fixed by the spec: CD 2 pF behind RD of about 66 kohm (attempt 1,
       ``runs/ldo/attempts_spec.md``) halves the charge that the network takes.
       RD on the VG side of CD reopens the floating DC node that the study found.
     - ``loadstep`` bench: overshoot met at every corner, worst 174.9 mV at ss_hot
       with 10 pF (5)
   * - C4
     - ss_cold, 10 pF: the GmL surge drains VR by 92 mV during the step (deck),
       halving the pull-down's gain, and VR recovers at 47 mV/us (hand).
     - Undershoot row and settling
     - Eased by the spec: with CD 2 pF and RD 66 kohm the VR droop at ss_hot
       fell from 117 mV to 52 mV (attempt 1). Supplying MLb from a lower-impedance
       node or a class-AB drive of MR were not tried.
     - Probe runs of attempt 1 (``runs/ldo/attempts_spec.md``); the ``loadstep``
       bench does not print VR (5)
   * - C5
     - The sizing report showed predictions that miss the undershoot row at every
       corner, the DR1 and DR4 budgets and the 150 mV pull-up item, and flagged
       none of them.
     - Misses hidden in a long report
     - Fixed: the report now opens with a table of predicted misses against the
       rows and budgets. The rows stay in ``signoff/pending``; the sizer refuses
       only outside the gm3 window, as the requirements state.
     - Sizing report, Predicted misses (3)
   * - C6
     - ss_cold: the report gives M01 0.093 V of VDS and -14 mV of margin. With the
       body effect the source sits at 0.416 V and VDS is 0.210 V against 0.098 V of
       saturation voltage (deck).
     - Report accuracy only
     - Not fixed: the tables hold VBS = 0, so devices whose source sits above
       their bulk (M01, M02, MRN2) read too little VGS. Listed as a known error of
       the headroom lines; tables at a second VBS would mend it.
     - Listed here; the ``dc`` bench's regions at ss_cold (4)

Review of the slew-enhancement branch
-------------------------------------

The undershoot row missed at every corner with M12 as the only large-signal
pull-down, and the plan added a capacitively coupled common-gate pull-down on VG
(MCN, fed through CCN from SNS). One reviewer, given the requirements, the changed
plan and a probe netlist of the branch, ran decks of that netlist at the sign-off
corners and with R and C high and low. No finding eased a limit. The branch as
built is described in ``doc/ldo_topology.md`` (change 6). The figures in the last
column come from ``signoff sim signoff/ldo.toml BENCH --schematic`` on the commit
that added the branch, where MP is 540 um.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - sf_hot, 10 pF: the branch proved at a 500 um pass device reads 177.7 mV of
       undershoot, and 187.0 mV, 195.2 mV and 216.6 mV at 600 um, 700 um and
       1000 um, where dropout at ss_cold falls from 169.6 mV to 129.2 mV.
     - High: undershoot and overshoot fail inside the width range first expected
     - The branch is sized at the pass width that the sizer commits, and the
       sizing report gives predicted dropout and undershoot over a sweep of the
       width. With the branch's source MPS on VG the sizer's gate floor rose from
       7 mV to 37 mV at ss_cold, so it chose 540 um rather than 500 um.
     - Sizing report, Pass width; ``loadstep`` bench at every corner (worst
       182.4 mV at sf_hot, 10 pF); ``tests/predict.test`` holds the drawn width's
       undershoot as the sweep's point
   * - S2
     - sf_hot with R and C high, 600 um: 0.1 pF from VG to VIN raises the
       undershoot from 189.9 mV to 200.2 mV.
     - Medium, high where extraction adds 0.1 pF or more
     - The sizer reports the undershoot's rise for 0.1 pF added on VG at the
       worst hot corner. VG's extracted capacitance is recorded once the whole
       regulator is laid out.
     - Sizing report, Pass width; ``tests/predict.test`` runs the load-step bench
       with 0.1 pF added on VG; ``runs/ldo/extraction.md`` with the top-level
       layout
   * - S3
     - ss_cold: MCN idles at 0.79 uA and peaks at 15.8 uA at 145 mV of dip
       against the plan's 20 uA within 120 mV; sf_hot with R and C high gives
       12.5 uA at 120 mV.
     - Medium: a budget that the design does not reach
     - The peak-drive budget is dropped. The undershoot row is the budget, and
       the branch's idle current and peak pull-down are predictions of the sizer,
       held against the load-step bench within 1.41.
     - Sizing report, Load step; ``loadstep`` bench figures ``branch_idle_ua`` and
       ``gate_pull_down_ua``; ``tests/predict.test``
   * - S4
     - sf_hot_1v8, 1 mA, 100 pF: the loop gain crosses unity at 0.40 MHz, upward
       at 3.6 MHz, and at 15.6 MHz with the least margin. A model of VO1, VG and
       VOUT alone has no third crossing, and ``gbw_hz`` could mean either.
     - Medium: the prediction check is blind to the margin
     - The sizer's model gains SN, CCN, MCN and CD2, the sizing report lists every
       crossing with its direction, and ``gbw_hz`` is the first downward crossing
       in the loop bench and in the sizer.
     - Sizing report, Loop; ``tests/predict.test`` (margins at tt)

Review of the layout
--------------------

The plan drew the whole LDO flat in one script, with VG under a met3 shield. The
regulator is now drawn as six cells that ``blocks/ldo/magic/ldo.tcl`` places and
routes, VG runs on met2 and on one met3 lane under a met4 shield tied to VIN, and
the slew branch idles at 14 unit currents after extraction cost 15 mV to 26 mV of
undershoot. One reviewer, given the requirements, the plan and a description of
these changes with their extracted figures, worked the cases below by hand. No
finding was run by the reviewer, and the responses say what the project ran.

.. list-table:: Findings on the layout
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Case
     - Severity
     - Response
     - Covered by
   * - L1
     - ff_hot: the benches read 8.45 uA of IQ on models that leave out
       res_xhigh_po's temperature coefficients, while the sizer, which applies
       them, predicts 11.5 uA against the 10 uA limit. At 1.41 the prediction
       check would not flag the gap, and the cold corners run about 15% below
       their true bias.
     - High
     - Met by the coefficient repair below. The bench iq_tc scales the resistor
       bodies to the coefficients, and its row holds IQ to 10 uA at every corner
       after extraction (7.93 uA at ff_hot on the commit that drew the repair).
       The sizer predicts 9.70 uA there.
     - The row iq_tc of ``signoff/ldo.toml``; ``runs/ldo/iq_repair.md``;
       ``runs/ldo/resistor_temperature.md``
   * - L2
     - VG's met2 run under the met4 shield is crossed by the met3 tracks of VO1
       and ND, and VG's met3 lane has met3 neighbours (the VIN track), which a
       shield above does not screen. 39 fF of VG's extracted wiring goes to nets
       other than the supplies and ND.
     - High for the layout check of a later step
     - Met by the layout check. It covers VG's met2 and met3 shapes, lists each
       met3 shape of another net between VG's met2 and the shield with its
       overlap, and fails on a net outside its list of allowed crossings (VIN, VO1
       and ND). The README gives each allowed crossing's coupling from
       ``runs/ldo/netcap.tcl``. The met3 neighbours beside VG's lane are not
       screened by a shield above, and the check does not list them; their
       coupling stands in the same netcap table.
     - ``make check-layout`` (``blocks/ldo/klayout/layout_check.py``) and its
       ``crossing`` copy in ``tests/layout_check.test``
   * - L3
     - VG enters CD and CD2 on their met4 top plates inside ``ldo_caps``, where
       no met4 shield can pass, so the shield covers VG from the edge of that
       cell on. Magic's 84 aF/um2 between the plates may also count part of
       what the MIM model's perimeter term already holds.
     - Medium
     - The layout check names the exception itself, the instance of ``ldo_caps``
       with its extent, which it prints, and holds met4 on VIN over every other VG
       shape on met2 and met3. The shield now also covers VG's own met2 and met3 in
       the pass cell, the core and the mirrors. The double count is not measured.
     - ``make check-layout``; ``tests/layout_check.test``
   * - L4
     - Cells clean alone do not prove the top cell clean.
     - Medium
     - Holds: sign-off runs DRC, LVS against ``ldo.sch`` (43 devices and 5
       ports) and extraction on the flattened top cell, and every bench runs on
       that netlist.
     - ``signoff run signoff/ldo.toml``
   * - L5
     - Undershoot keeps 4.7 mV at ss_hot with 10 pF, about 47 fF on VG. A
       second column of licons on each diffusion stripe would halve the pass
       array's contact loss without adding gate capacitance.
     - Medium
     - Not drawn. The kit's generator draws one column. The coefficient repair
       won the margin in the circuit instead, and undershoot at ss_hot with
       10 pF keeps 18.4 mV on the flat bench, 5.0 times its mismatch σ.
     - ``runs/ldo/iq_repair.md``; ``runs/ldo/undershoot_mc.md``
   * - L6
     - The shield also carries VIN to the mirrors, so cutting the shield fails
       LVS as well, and a test that cuts it no longer shows the layout check
       catching a floating shield that LVS passes.
     - Low
     - Met. The mirrors now take VIN from the core's VIN bus on a met3 track of
       their own, and the shield's only tie to VIN is its via3 row on that bus.
       The shield_removed fault leaves the shield and that tie out: the copy
       passed sign-off's DRC (7 of 7) and LVS (8 of 8) with
       ``signoff run signoff/ldo.toml --only drc,lvs``, and the layout check
       fails it (``runs/ldo/shield_removed.md``).
     - The ``shield_removed`` fault in ``signoff/ldo.toml``; the ``shield_via``
       copy in ``tests/layout_check.test``

Review of the coefficient repair
--------------------------------

ngspice leaves res_xhigh_po's temperature coefficients out of every bench, and
with them the regulator read 10.59 uA of IQ at ff_hot after extraction. One
reviewer, given the requirements and the plan of the repair, the layout check,
the faults, the datasheet and characterisation paths and the measured CI budget,
worked the cases below by hand from the project's recorded runs and ran nothing.
The repair cut MBG to one unit current, let MPS return one unit current instead of
half of the branch's, raised CCN to 3.6 pF, CD2 to 0.5 pF and the branch to 15
unit currents, and drew the reference's pMOS mirror at L = 2 um
(``runs/ldo/iq_repair.md``). The reference keeps its topology, so no further
review was held. T3 and T4 concern steps that are not built yet.

.. list-table:: Findings on the coefficient repair
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Case
     - Severity
     - Response
     - Covered by
   * - T1
     - ff_hot with the coefficients after extraction reads about 10.6 uA. A
       branch unit costs about 0.28 uA there, and each is worth about 2.9 mV of
       undershoot at ss_hot, so cutting three units puts the flat bench near
       204 mV at ss_hot and 201 mV at sf_hot.
     - High
     - Met. The cut came from MBG (six units) and MPS, and the branch grew by one
       unit. With the coefficients IQ reads 7.93 uA at ff_hot after extraction,
       the flat undershoot 181.6 mV at ss_hot and 178.1 mV at sf_hot, and the
       least phase margin at sf_hot_1v8 61.5 deg (62.8 deg flat), all in one run
       of each candidate.
     - ``runs/ldo/iq_repair.md``; the rows iq_tc (every corner) and pm_tc
       (sf_hot_1v8) of ``signoff/ldo.toml`` in CI; undershoot with the
       coefficients at every corner in ``runs/ldo/resistor_temperature.md``
   * - T2
     - Extraction makes the benches about 5.4 times costlier than on the
       schematic, so every bench at every corner with the coefficients adds about
       29 minutes on two cores.
     - High
     - Met. CI holds the coefficient rows named under T1. A two-core CI run that
       also held pm_tc at ff_hot and undershoot_tc at ss_hot and sf_hot took
       3579 s, so those moved out with the other rows with the coefficients,
       which run from ``signoff/ldo_coefficients.toml``, and CI then took
       2673 s (commit 18906ec). The extracted regulator's resistors were
       located by cell and net first.
     - The two-core CI time in ``README.md``, Sign-off results;
       ``runs/ldo/extraction.md`` (``runs/ldo/resistor_sites.py``);
       ``runs/ldo/resistor_temperature.md``
   * - T3
     - A patched M12 fails the pm row at 50 uA or 1 mA whatever it does at
       10 mA, so a resizing can lose the 10 mA failure unseen.
     - Medium
     - Open until the faults are built.
     - ``fault:gm3_high`` in ``signoff/pending``
   * - T4
     - With CACE absent, a comparison of two paths is a silent skip, and CACE's
       own extraction differs from sign-off's by more than 5%.
     - Medium
     - Open until the characterisation paths are built.
     - ``cumsize:datasheet`` and ``cumsize:run`` in ``signoff/pending``
