.. ----------------------------------------------------------------------
.. design_review.rst    findings against the pump3 plan
.. ----------------------------------------------------------------------

============================
pump3 design review findings
============================

1 Scope
=======

This table holds the findings of the design reviews against the plan
for ``pump3``, each with the fix or rule it leads to and the bench that
shows it, and the findings of the project's own runs. The status column says
what is built and what the benches read. The block exists as a netlist with
its bypass path and step-down guards and runs on the schematic full,
single, startup, modes, step, release, guard and lowv benches. One stage is laid out and signed off as the cell ``stage``,
and the rest of the pump is not laid out yet.

Figures in the status column of the bypass path's rows come from the spec
check of ``signoff run signoff/pump3.toml`` on commit 5ad6f5b, whose modes
bench takes every step with the step-down guards, and the others from the
long bench forms at five corners in ``make corners`` of the release before,
on the schematic. The mismatch
samples and the planted faults come from the sign-off run of this release,
``signoff run signoff/pump3.toml``, whose spec check ran the short forms of
section 10 of the plan. doc/sizing.rst gives the figures in full, the two
forms side by side (section 10) and the attempts that the statuses name.
Statuses that name the modes chain, the step benches, the release bench or
the run times come from the clean-clone ``.ci/run`` of commit 9e10be2 and
from the runs of section 10.5 of doc/sizing.rst.

2 Findings of the first review
==============================

The first design review showed each case below by hand or with a short
schematic-level run, R10 in its section 2 (Check of the level-shifter fix),
and the plan now carries every fix.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 20 13

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - R1
     - serious
     - In code 11 the M1 and M2 shifters swing from 0 V to VHIGH, so an open
       switch leaves one latch pMOS with 6.1 to 6.2 V across gate and source.
       Rows 1 and 5 of the specification cannot then pass together.
     - A floating rail VLOW from a diode stack on VHIGH follows VHIGH about
       4 V below it. Each shifter has pMOS cascodes gated by VLOW and nMOS
       cascodes above its pull-downs, and M1 closes through a direct
       cascoded pull-down (section 3.4 of the plan).
     - Full and startup benches at every corner, vstress_v at most 5.5 V
       with the worst device named in the log.
     - held on the schematic. The full and startup benches name their worst
       device at every corner, 5.059 V and 5.069 V at most, both in the
       rail (the VLOW follower nMOS or the LOWV sink), so no shifter
       device passes 5.069 V in them. The short full bench's stress run
       from VHIGH 6.65 V reads 5.168 V at most, in the VLOW follower.
   * - R2
     - serious
     - On a step from 11 to 01 at tt, M2's gate reached 0 V 5 ns after M4
       opened, with VHIGH still at 6.15 V. M2 stayed above 5.5 V for 316 ns
       and stage 1 sent up to 3.6 mA back into VIN.
     - M2's gate when closed sits at VLOW + abs(Vtp) and so follows VHIGH
       down. The modes bench keeps the 11 to 01 step and prints the peak
       reverse current, and the datasheet gives the charge VIN must take
       back.
     - Modes bench at tt and ff_cold, vstress_v and reverse_ma.
     - partly held. M2's closed gate follows VLOW + abs(Vtp), and its guard
       keeps it open until VHIGH has come down to N1. The step_11_01 bench
       and the fifth release run take the step from 11 to 01 at five
       corners, VIN takes back no charge there, and stage 1 stays within
       row 5, 5.269 V at most at ss_cold. The whole step with its wait,
       run once at tt outside the benches, closed M2 with VHIGH at 3.234 V,
       0.066 V under code 01's settled level (U2). Listed in
       ``signoff/pending`` as ``segpumpkit:review:R2``.
   * - R3
     - serious
     - With the switch widths cut to a quarter, the full bench started just
       under the clean output, so the faulty copy was still falling in the
       window while the 100 pF fed the load. It read 85.1 % at tt, so row 3
       passed, though the settled copy gives about 56 %.
     - The full bench starts VHIGH at 4.5 V, below any design that can meet
       row 3, and efficiency counts the energy change of the 100 pF as
       output (section 6.1 of the plan).
     - The fault's spec:efficiency run must read below 60 %.
     - not met. With the stage of doc/sizing.rst, section 12, the
       quarter-width copy (2.5 and 10 um) reads 5.490 to 5.682 V and
       66.20 to 69.92 % at four corners in the short form (faults check of
       the clean-clone CI run of that section). At ss_hot its output reads
       5.396 V but falls 17.5 mV over the window, the refusal of V1 voids
       that run, and rows 1 and 3 both report an error there, which the
       faults check does not count as a catch. ``switch_quarter_vout``,
       which caught it at ss_hot in the release before, therefore fails as
       well. The design is not made weaker to catch it. Listed in
       ``signoff/pending`` as
       ``pump3:faults:switch_quarter_efficiency``,
       ``pump3:faults:switch_quarter_vout`` and
       ``segpumpkit:review:R3``.
   * - R4
     - serious
     - Taking one inverter out of an inverter delay chain inverts the
       feedback loop. phi2 then stays at 0 V and dead_ns reads about 25 ns
       or the run errors, and neither counts as a catch.
     - The delay chains are built of non-inverting stages and the fault
       removes a whole stage. dead_ns fails the run when a phase has fewer
       than two crossings in a period (section 3.5 of the plan).
     - The fault's spec:dead_time run at ff_cold must read below 1 ns, and a
       unit test with one phase held low must fail.
     - met. The fault ``delay_stage_removed`` takes the long-channel stage out
       of the phase 1 chain and reads 0.193 ns at ff_cold (0.193 to
       0.271 ns over five corners). The stuck-phase case of
       ``tests/test_measure.py`` fails with exit status 2.
   * - R5
     - serious
     - The efficiency budget began from the ideal 720 uW with 60 uW for the
       drivers, and ideal pulse sources hid the top-plate loss by taking
       charge back. Six tapered drivers with 1 ns edges gave 57.3 to 64.4 %
       at schematic level, and 58.6 % with the clock generator added.
     - Drivers are sized for 3 to 4 ns edges, and the bottom plates are
       shorted during the dead time. Layout keeps beta at most 0.02 and
       alpha at most 0.01. Before layout the schematic full bench must reach
       66 % at tt and 63 % at ss_hot (section 8 of the plan).
     - ``signoff sim signoff/pump3.toml full --schematic`` at tt and ss_hot,
       then the extracted efficiency row at all five corners.
     - met on the schematic with the bypass path in place, 72.97 % at tt and
       72.01 % at ss_hot. The redrawn stage reads alpha 0.00601, alpha_all
       0.00878 and beta 0.00511 on its extracted netlist, within the
       targets, but the extracted stage takes 28.3 uW more than its
       schematic at tt (P9). The extracted row
       waits for the pump's layout. Listed in ``signoff/pending`` as
       ``segpumpkit:review:R5``.
   * - R6
     - minor
     - Row 2 at ff 125 C with low MIM capacitance read 3.126 V, close to its
       3.1 V limit. In a dead time with both phases low, both pMOS of a stage
       conduct back from N(k), which costs about 40 mV per ns per stage.
     - Charge sharing keeps A and B near N(k) - Vin/2 during the dead time,
       so neither pMOS conducts back. The dead time stays short at the slow
       corner and is measured at the phase nets entering the stage 1 drivers
       (sections 3.3 and 3.5 of the plan).
     - Single bench at ff 125 C with low capacitance, in the crossing study.
     - held on the schematic. The specification's ff_hot corner is ff at 125 C
       with low resistance and capacitance, and the single bench reads
       3.261 V there in the sign-off run (3.261 V also in ``signoff sim
       signoff/pump3.toml single --schematic --samples 0`` run outside
       CI). The crossing study of section 6.4 of the plan is not run.
   * - R7
     - minor
     - The shortest dead time falls at ff -40 C with 2.16 ns, and not at
       ff 125 C with 2.52 ns as the plan first assumed. Delay spreads 1.7
       times between ff_cold and ss_hot.
     - The generator aims at about 1.8 ns at tt, which leaves about 1.45 ns
       at ff_cold, and ff -40 C joins the crossing study (section 3.5 of the
       plan).
     - Full bench at ff_cold, dead_ns and dead_time_mc.
     - met on the schematic. The generator gives 1.874 ns at tt and its least,
       1.660 ns, at ff_cold. The 30 mismatch samples at tt read 1.735
       to 1.931 ns in the short form. The extracted figure stands in
       ``pump3:spec:dead_time`` of ``signoff/pending``.
   * - R8
     - minor
     - The CI budget counted 45 core minutes, while the plan's own caps per
       run add up to 80, and to about 93 with build, decks, extraction and
       fault copies.
     - Section 10 of the plan carries a budget table. Every bench sets tmax
       to 0.5 ns and records its run time, and the modes bench spends 1 us
       in each code.
     - Timed ``.ci/run`` on two cores.
     - partly met. With the start-up benches of doc/sizing.rst, section
       12, ``.ci/run`` took 20.7 minutes on eight cores, within the plan's
       33, and 74.4 minutes under ``taskset -c 0,1`` on a quiet machine,
       over sixty (doc/sizing.rst, section 12.6). The release before took
       20.4 and 59.5 minutes (sections 8.3 and 8.4). The extracted pump is
       not built. Listed in ``signoff/pending`` as
       ``segpumpkit:review:R8``.
   * - R9
     - minor
     - MN1 and MN2 share one isolated p-well, and one well cannot follow two
       biases, each the lower of its own device's source and drain.
     - The shared p-well follows the lowest of N(k-1), A and B (section 3.3
       of the plan).
     - Startup bench, with the p-well never more than 0.3 V above any n+
       node of its stage.
     - missed. The startup bench reads 0.506 to 0.761 V of forward bias over
       five corners, most at ss_cold in stage 1, and about 0.4 to 0.5 V
       recurs at plate edges after start-up. Four attempts (B5 to B7 and
       B14 of doc/sizing.rst) did not bring it under 0.3 V. B14, wider
       cross-gated bias devices with clamps to NIN, read 0.343 to 0.446 V
       at three corners with every miss in the first 0.13 us, and raised
       the 01v8 row to 1.984 V at ff_hot, so it was not kept. Listed in
       ``signoff/pending`` as ``segpumpkit:review:R9``.
   * - R10
     - serious
     - Four diode-connected pfet_g5v0d10v5 in one n-well on VHIGH gave VLOW
       of only 0.33 V at VHIGH 6.2 V through body effect. In separate wells
       VLOW rose to 1.97 V, but nMOS cascodes gated at VIN then saw Vds of
       5.3 V at VHIGH 6.2 V and 5.63 V at 6.5 V, about 0.2 V of margin at tt
       and none at the highest output of the fast corners.
     - Each stack diode has its own n-well tied to its source. The nMOS
       cascodes are gated by the higher of VIN and a stack tap about 3.2 V
       below VHIGH, and stack and cascodes are sized for at least 0.3 V of
       margin up to the highest VHIGH of the five corners (section 3.4 of
       the plan).
     - Full, startup and modes benches at ff_cold, vstress_v with the worst
       device named.
     - partly held. The cascodes take VCAS, the higher of VIN and the stack
       tap GN (2.53 to 3.47 V at VHIGH 6.2 V). At ff_cold the full and
       startup benches read 4.849 V and 4.859 V at most, in the rail,
       so every shifter device keeps more than 0.3 V. The modes bench reads
       5.270 V at ss_cold in M2's shifter pMOS cascode at the step from 11
       to 01, 0.23 V of margin. Listed in ``signoff/pending`` as
       ``segpumpkit:review:R10``.

3 Cases of the second review
============================

The second design review found five cases by reading the plan and the
specification, simulated none, and gave them no severity. The grade below is
the project's own, serious where the plan as written lets a device exceed
its rating, lets the pump fail a binding row, or lets a bench pass a faulty
part. The fix column gives the rule the part will be built to, which goes
into the part's description.

Each row gives the case, whether it holds for the plan as written, the rule,
and the bench that will show it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 20 13

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - S1
     - serious
     - A direct step from code 11 to 00 pulls M1's gate to 0 V through its
       direct pull-down while VHIGH is still near 6.2 V, about 6.2 V across
       the gate. The modes bench enters 00 only from about 3.4 V, so it
       cannot show this. Holds by reading the plan; not simulated.
     - M1 has no direct pull-down. Every closed switch's gate first goes to
       VLOW + abs(Vtp) and reaches 0 V only through the LOWV path, once
       VHIGH is below the LOWV trip (section 3.4 of the plan). The modes
       bench gains settled steps from 11 to 00 and from 10 to 00.
     - Modes bench, vstress_v over the 11 to 00 and 10 to 00 steps.
     - held on the schematic. Run 2 of the modes bench steps from a settled 11
       to 00 and run 3 from 10 to 00. M1's gate follows VLOW + abs(Vtp)
       down and reaches 0 V through the LOWV path. Both runs read at
       most 5.275 V over five corners, in the rail follower.
   * - S2
     - serious
     - At VHIGH 1.8 V the shifter cannot turn M1 off. The pMOS cascode gated
       at VLOW = 0 V pulls the other latch node down only to about abs(Vtp),
       which leaves the latch pMOS about 0.8 V of drive, so the pump can stay
       at VIN on leaving code 00 and at start-up. The full and single benches
       start preset and cannot show it. Holds by reading the plan; not
       simulated.
     - Each shifter latch node gets a direct cascoded pull-down that acts
       only while VHIGH is low. Leaving code 00 is simulated at ss_cold.
     - Modes bench at ss_cold on leaving code 00, and the startup bench's
       final VHIGH of S3.
     - held on the schematic. The LOWV path writes the latches at VHIGH 1.8 V:
       the start-up ends at 6.163 to 6.393 V and the climb from code 00
       gets M4 closed at every corner. The climb itself misses its row
       at two corners (T1).
   * - S3
     - serious
     - No binding row checks that the pump starts, changes mode, or gives
       the right output in codes 00 and 10. A dead M3 shifter or a decoder
       that takes 10 for 01 passes every row, and a pump stuck at 1.8 V can
       even report a fast start. Holds by reading the plan; not simulated.
     - The modes bench prints the settled VHIGH of every code and the
       startup bench its final VHIGH. Project rows bind them at 5.5 V for
       code 11, 3.1 V for code 01, and at figures for 00 and 10 set from the
       control-bit table (section 3.2 of the plan).
     - Modes and startup benches, with the project rows on settled and
       final VHIGH.
     - held on the schematic. The project rows hold the settled VHIGH of every
       code (6.177, 4.726, 3.263 and 1.752 V least over five corners
       for codes 11, 10, 01 and 00) and the start-up end (6.163 V
       least).
   * - S4
     - serious
     - The stress check holds one maximum over all MOS devices to 5.5 V. A
       1.8 V nfet_01v8 or pfet_01v8, rated 1.95 V by the kit, can then sit at
       about 2.1 V or more, for example an off shifter pull-down under a
       cascode gated near 3 V. Holds by reading the plan; not simulated.
     - Shifter pull-downs are g5v0d10v5 devices. The stress script also
       prints the worst terminal voltage of any 01v8 device, and a project
       row in every bench holds it to 1.95 V.
     - Every bench, with the 01v8 stress figure against 1.95 V.
     - partly held. The shifter pull-downs are nfet_g5v0d10v5, and every
       bench's vstress_lv_v has its row. Every bench but two holds (1.932
       V at most). The modes bench reads 1.915 to 2.011 V and the
       step_11_00 bench 1.978 V at ss_cold, both on the decoder (P13).
       Listed in ``signoff/pending`` as ``segpumpkit:review:S4``.
   * - S5
     - serious
     - The modes bench leaves code 11 after 1 us, when VHIGH has reached only
       about 5.7 V of its settled 6.2 V with a time constant of about 1 us.
       The step-down stress it reports is then below what a settled pump
       sees. Holds by reading the plan; not simulated.
     - Code 11 is held for at least 5 us before each step down, or its nodes
       are preset to their settled values. The bench fails when VHIGH before
       the step is below the full bench's settled value.
     - Modes bench, with VHIGH before each step down against the full
       bench's settled value.
     - held on the schematic. Code 11 is preset and held 2.5 us, codes 01 and
       10 4 us, and the drift row reads -2.02 to 8.00 mV over five
       corners.
   * - S6
     - serious
     - After the fix of S1, a step from 11 to 00. VLOW's decoupling
       capacitor to VSS discharges only through the 0.5 uA sink, so VLOW
       stays near 2 V for microseconds while VHIGH falls to about 3 V. The
       pMOS cascodes of M1's shifter are cut off, M1 opens again and the
       load pulls VHIGH below VIN.
     - VLOW is driven by a class-AB follower from the stack and carries no
       large capacitor (section 3.4 of the plan).
     - Modes bench step 11 to 00, vhigh_00_v.
     - held on the schematic. The rail has no capacitor. After the step from
       11 to 00 VHIGH settles at 1.749 to 1.762 V over five corners.

4 Cases of the review of the revision
=====================================

The revised sections 3.4 and 6.1 of the plan were reviewed once more, by
hand and with DC sweeps of the diode stack and a LOWV inverter at five
corners. Each row gives the case, the fix now in the plan, and the bench
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 20 13

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - T1
     - serious
     - With S6's capacitor from VLOW to VHIGH, start-up at tt drags VLOW up
       with VHIGH. LOWV stays low, no shifter is written, and a bypass
       switch that powers up closed ties VHIGH to a lower node.
     - VLOW is driven by a class-AB follower and carries no large
       capacitor (section 3.4 of the plan).
     - Startup bench vhigh_end_v, modes bench vhigh_up_v after the step
       from 00 to 11.
     - partly held. The startup bench ends at 6.160 to 6.393 V. The climb from
       code 00 reads 4.780 V at ff_cold and 4.927 V at ss_cold against
       5.0 V, a matter of pump strength (doc/sizing.rst, section 7)
       rather than of a latch left unwritten. Listed in
       ``signoff/pending`` as ``segpumpkit:review:T1``.
   * - T2
     - serious
     - Full bench at ss -40 C. The preset of 4.5 V gives VLOW 0 V and LOWV
       high, so M4's gate goes to 0 V, and once VHIGH passes the trip the
       node has no driver left. M4 and the latch pMOS then see up to 6.1 V.
     - Each latch node has a weak floor from VHIGH gated from the stack,
       which holds it near VLOW + abs(Vtp) (section 3.4 of the plan).
     - Full and startup benches at ss_cold, vstress_v with the worst device
       named.
     - held on the schematic. Each latch node has its floor. At ss_cold the
       full and startup benches read 5.059 V and 5.069 V at most, both
       in the rail follower.
   * - T3
     - serious
     - LOWV taken from the four-diode stack trips at VHIGH 5.48 V at
       ss -40 C, and at tt on code 10's settled output, where ripple toggles
       it every period.
     - LOWV comes from a separate two-diode stack and trips at about
       VHIGH 2.6 V, between 2.2 and 3.0 V at every corner (section 3.4 of
       the plan).
     - Lowv bench, project row lowv_trip_v at five corners.
     - partly held. The lowv bench trips at 2.312 to 2.932 V over five
       corners (P11). Leaving code 00 at ss_cold climbs to 4.927 V in 2 us,
       under the 5.0 V row. Listed in ``signoff/pending`` as
       ``segpumpkit:review:T3``.
   * - T4
     - serious
     - On a step from 11 to 00 with disabled stages tri-stated, a floating
       bottom plate follows its top plate down and the 1.8 V driver pMOS
       sees about 2.4 V.
     - A disabled stage holds both bottom plates at VSS through its driver
       nMOS (section 3.2 of the plan).
     - Modes bench vstress_lv_v at five corners.
     - partly held. A disabled stage holds its plates at VSS, and since
       the enable latch of P12 no plate driver leads any bench's
       vstress_lv_v. The modes bench still reads 1.915 to 2.011 V at the
       step from 00 to 11, on the decoder (P13). Listed in
       ``signoff/pending`` as ``segpumpkit:review:T4``.
   * - T5
     - minor
     - The plan gave the largest fall of a latch node below VHIGH as
       VHIGH - VLOW + abs(Vtp). It is VHIGH - VLOW - abs(Vtp).
     - Corrected in the plan.
     - None needed.
     - closed by the correction.

5 Cases of the review of the third revision
===========================================

After the project's runs showed the step from 11 to 01 overstressing
stage 1 (P5), sections 3.2, 3.4, 6.1, 6.3, 7, 10 and 11 of the plan were
revised, and one reviewer read the revision with DC sweeps of the guard
branch as first drawn, short transients of the project's netlist and test
layouts. U1 to U3 and the minor points on the bypass path were built in the
release of the guards, and U4 with the stage's redraw in the release after.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 20 13

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - U1
     - serious
     - A guard output taken from under the nMOS cascode sits at VCAS - Vtn,
       2.08 V at tt and 2.79 V at ff 125 C on a 1.8 V gate, and reaches only
       0.85 V at ss -40 C, so between VHIGH 2.9 and 5.06 V it cannot be read.
     - The guard's current is read through an nfet_g5v0d10v5 mirror under
       the VCAS cascode against a weak pull-up from VIN (section 3.2 of the
       plan).
     - vstress_lv_v of every bench, and a DC sweep of the guard at five
       corners with its release level printed.
     - held on the schematic. The latch reads OUT, which the mirror pulls
       to VSS against a pull-up from VIN, and every guard device is a
       g5v0d10v5 device. The guard bench releases 54.6 to 135.6 mV above
       VIN, N1, N2 and N3 at five corners (doc/sizing.rst, section 11.2).
   * - U2
     - serious
     - A guard that releases about abs(Vtp) above its node leaves about 1 V
       on the 100 pF, and VIN takes back 81 to 133 pC at peaks of 1.9 to
       3.1 mA.
     - The comparing pMOS's gate is a matched diode below the node, so the
       release comes about 0.1 V above it and holds until the code changes.
       Project rows hold the charge into VIN to 20 pC and its period mean
       to 1 mA.
     - Modes bench, rows reverse_pc and reverse_ma at five corners.
     - held on the schematic. VIN takes back no charge at any step of the
       modes chain, the step benches or the release runs at five corners in
       this release. The nine-run modes bench of the release before read
       0.309 pC and 0.0155 mA at ss_cold, at M1's closing after 11 to 01 to
       00, a sequence that no bench takes now. A switch closes 0.1 to 0.4 V under its node, so
       VHIGH dips up to 0.149 V under the new code's settled level, listed
       in ``signoff/pending`` as ``segpumpkit:project:step_dip``.
   * - U3
     - serious
     - Steps that wait for the load's discharge need about 17 us a corner,
       and with the new fault the budget comes to about 240 core minutes.
     - Each step is taken in two short runs from presets, the discharge
       between them is not simulated, and R8 stays listed with its figure
       (section 10 of the plan).
     - ``.ci/run`` timed on two cores.
     - held. The steps 11 to 01, 11 to 00 and 10 to 00 run from presets as
       benches of their own, and five release runs start just above the new
       node. The modes chain keeps every wait in 13.5 us, since the climb
       from 00 needs the stopped stages' history. A CI run simulates 262 us
       and took about 123 core minutes (doc/sizing.rst, section 8.2), and
       ``.ci/run`` 59.5 minutes on two cores. R8 stays listed for two
       cores.
   * - U4
     - serious
     - The kit's rule capm.10 flags any edge of nwell, diff, tap, poly, li
       or met1 inside capm, and neither deck that sign-off runs checks it.
     - Nothing is placed under a capacitor, and rules.py carries capm.10
       and cap2m.8 (sections 4, 6.2 and 7 of the plan).
     - rules.py tests, ``segpump check`` on every cell.
     - fixed. rules.py checks capm.10 as the kit's own deck writes it and
       cap2m.8 at 0.14 um, with planted cases in ``tests/test_rules.py``.
       ``make check`` runs them on every cell and sweep cell, and every
       one is clean, the redrawn stage with its stacked arrays too
       (doc/cells.rst, sections 2.1 and 4.2).

The reviewer's minor points on the bypass path are listed below with what
this release did with each.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Point
     - Status
   * - VCAS sits 0.10 to 0.50 V under VIN for VHIGH 3.8 to 5.0 V at
       ss -40 C in DC, since both selector pMOS are off there.
     - partly mended. A MOS capacitor of about 0.2 pF on VCAS keeps the
       cascodes' coupling from dragging it while VHIGH falls through that
       range, which had taken VCAS to 1.17 V at tt in a guard's run. The DC
       case after a long stay was not run, listed in ``signoff/pending`` as
       ``segpumpkit:project:vcas_dc``.
   * - The modes bench lacked the step from 10 to 01.
     - added as runs 4 and 10 of the modes bench.
   * - A node that sagged while its stage was stopped holds its switch open
       at a step up until the stage has pumped it back.
     - built as the plan says. Run 1 of the modes bench climbs from code 00
       to 4.780 to 5.411 V in 2 us over five corners, under the 5.0 V row at
       ss_cold and ff_cold (T1).

6 Cases of the review of the fourth revision
============================================

After the stage's redraw left it at 18207 um2, the extracted stage 4.6 to
6.2 points under its schematic and ``.ci/run`` at 64 to 69 minutes on eight
cores, sections 7, 8, 10 and 11 of the plan were revised, and one reviewer
read the revision with short transients of a simplified three-stage pump at
five corners and budgets worked by hand. V1, V2 and V4 were built in the
release before, and V3 and V5, which belong to the stage's circuit, in
this one (doc/sizing.rst, section 12).

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 20 13

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - V1
     - serious
     - The short full form reads efficiency from VHIGH 5.45 V. A copy
       whose output falls through the window is read above the level it
       can hold, since a pump draws nearly the same input per unit of
       output current at any VHIGH, so the quarter-width copy reads high.
     - The efficiency measurement refuses a window over which the
       period-averaged VHIGH falls by more than 10 mV, and the row fails
       there with the fall named (section 6.1 of the plan).
     - ``tests/test_measure.py``: hand waveforms falling 20, 10.5, 10,
       9.5 and 5 mV and one rising, and a missing and a garbled raw file.
       The fault switch_quarter_efficiency at five corners.
     - built, and the fault is still not caught. The quarter-width copy
       rises through the window at four corners and falls 6.4 mV at
       ss_hot, under the 10 mV bound, so every corner is read, at 61.07 to
       68.16 % (doc/sizing.rst, section 10.5). A refused window voids
       every figure of its run, and sign-off reports the row as an error,
       which its faults check does not count as a catch. Listed in
       ``signoff/pending`` as ``pump3:faults:switch_quarter_efficiency``
       and ``segpumpkit:review:R3``.
   * - V2
     - serious
     - A schematic ``.ci/run`` at 40 minutes leaves too little of the hour
       for the extracted pump, whose benches run about 1.7 times slower.
     - The schematic goal is 33 minutes on eight cores. The stress runs of
       full and single and the steps of the modes bench become benches of
       their own, so that no job simulates more than 14 us, and the
       longest jobs start first (section 10 of the plan).
     - ``.ci/run`` timed on eight cores with the time of each check and of
       the longest job.
     - met on the schematic. The benches are split, the stress runs stand
       apart, the tests run in parallel and KLU solves every deck but the
       guard's. ``.ci/run`` took 20.4 minutes on eight cores on a clean
       clone of commit 9e10be2, the spec check 801 s with its longest job,
       modes at ff_cold, at 454 s, and the faults check 328 s
       (doc/sizing.rst, section 8.3). The extracted pump is not built, so
       its 55 minutes are not yet tried.
   * - V3
     - serious
     - With the schematic at 68 % at ff_hot and the driver nets at 60 fF,
       three extracted stages forecast 64.7 to 64.9 % in the short form,
       under the 66 % that the plan's budget promised.
     - The budget is set in microwatts at ff_hot, with at least 42 uW of
       the plate drivers' excess removed (sections 7.2 and 8 of the plan).
     - ``make leakage`` and ``make breakdown`` at tt and ff_hot, the stage
       bench at tt and ff_hot for each attempt, and the long full bench
       at five corners (doc/sizing.rst, section 12.2).
     - partly met. Leakage and the latch's conduction in the dead time
       made the excess. Thin pMOS at 0.18 um, a larger sharing switch,
       halved final driver devices and a dead time of 1.49 ns at tt took
       the drivers' excess at ff_hot from 77.6 to 26.2 uW, 51.4 uW
       removed. The long full bench on the kept netlist reads 70.32 % at
       ff_hot and 73.66 to 76.93 % at the other corners (doc/sizing.rst,
       section 12.5). The stage drawn by function has its 16 driver nets
       at 42.13 fF against 25 fF, and its extracted stage bench takes 11.86
       to 13.89 uW more input than its schematic over five corners against
       7 uW, 2.55 to 3.19 points against 1.5. Three such stages forecast
       66.70 % at ff_hot and 68.70 to 71.31 % at the other corners in the
       short form, over the plan's 66 % (doc/sizing.rst, sections 13.3 to
       13.5). The 10 uW for the other cells waits for their layout. Listed
       in ``signoff/pending`` as ``segpumpkit:review:V3``.
   * - V4
     - serious
     - A modes chain of 11, 01, 00 and 11 never enters code 10, so the
       locked row stress_modes would read three of the seven steps and
       modes.vhigh_10_v would have no figure.
     - The bench named modes is one chain through 11, 10, 01, 00 and 11,
       and the step 11 to 00 goes to a bench of its own held by a project
       row only (sections 6.1 and 10.3 of the plan).
     - modes bench at five corners, and the project rows of the split-off
       benches.
     - built. The modes bench steps through 11, 10, 01, 00 and 11 in 13.5
       us and prints every settled level. The steps 11 to 01, 11 to 00 and
       10 to 00 and five release runs are the benches step_11_01,
       step_11_00, step_10_00 and release. The stress of the step 11 to 00,
       where S1, S6, T3 and T4 showed, is therefore held by the project
       rows stress_step_11_00 and stress_lv_step_11_00 and by no row of
       the specification.
   * - V5
     - serious
     - A start-up from 0 V straight into code 10 leaves the disabled stage
       3 with A and B at -0.53 V at tt and -0.75 V at ss -40 C while N2
       climbs, so its MN1 sees 5.42 V and 5.69 V.
     - A disabled stage holds A and B within about 4.5 V below its input
       node, and start-up benches in codes 10 and 01 join the benches
       (sections 3.3 and 6.1 of the plan).
     - The startup10, startup01 and startup00 benches at five corners with
       project rows on both stress figures and the settled level, and
       the test of one disabled stage at power-up in
       ``tests/test_circuits.py`` at tt and ss -40 C.
     - met on the schematic. Clamps from each stage's input node to A and
       B hold a disabled stage's top plates a threshold under its input
       node. In the start-up into code 10 stage 3's MN1 and MN2 read 1.697
       to 1.844 V at five corners, against 5.42 and 5.69 V before, and
       the three start-up benches read 4.155 V at most on any device and
       1.932 V on 01v8 devices (doc/sizing.rst, section 12.1). Their rows
       wait for the pump's layout in ``signoff/pending``.

7 Findings of the project's own runs
====================================

The schematic runs of the pump core showed three faults of the first drafts
that no review had named. Each is fixed in the netlist or the bench, and
doc/sizing.rst gives the runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Status
   * - P1
     - serious
     - The first clock generator set its dead time with one inverter of
       L = 3.8 um in both devices. Its gate coupling lifted its output to
       2.59 V at tt and 2.85 V at ff_hot, past the 1.95 V of the 01v8 row.
     - Only the pMOS of that inverter is long (L = 0.75 um), and a MOS
       load of 4 x 2 um on its output sets the delay and absorbs the
       coupling.
     - fixed, 1.925 V at most over five corners.
   * - P2
     - serious
     - From the operating point alone, the full bench starts with A equal
       to B in every stage. The first edges redistribute charge while the
       bottom plates float in the dead time, and a driver pMOS saw 2.14 V
       at ss -40 C in the first 3 ns (3.04 V on a latch nMOS).
     - The bench presets N1, N2 and A and B of each stage one Vin apart
       under the 4.5 V output, as a running pump with phase 2 high has
       them. The output preset stays at 4.5 V.
     - fixed in the bench. The modes bench of the bypass path meets the
       same floating plates at every step and is to be read for it.
   * - P3
     - minor
     - With ngspice's default trapezoidal integration the middle node of
       a series pMOS pair swung to -2.5 V for one step, a numerical ring
       that the stress measurement read as 4.45 V.
     - Every bench sets ``.option method=gear``.
     - fixed.

The bypass path's runs showed the further findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Status
   * - P4
     - serious
     - A node between two off nfet_g5v0d10v5 of L = 20 um, with no DC path,
       rose to 9 to 21 V while VIN ramped in the startup bench. A bare pair
       of such devices with their gates ramped shows it alone, so it comes
       from the kit's long-channel model and not from the circuit.
     - Every sink of the rail is one long device, not the cascoded pair of
       section 3.4 of the plan. The netlists also give every MOS its
       junction areas, so floating nodes carry their junction capacitance.
     - fixed, startup bench 4.71 to 5.07 V of stress at five corners.
   * - P5
     - serious
     - Step from code 11 to 01. M2 closes with its gate at VLOW + abs(Vtp),
       N1 follows VHIGH up, and stage 1 locks with A at VIN and B at N1,
       since MN1 (gate B) holds A down and MP2 (gate A) holds B up. The
       locked stage returns no net charge to VIN, so VHIGH falls only at
       the load's 1 V/us, and MN1 sees 5.68 to 6.02 V between gate and
       drain (modes bench, run 1) while its plate edges dip A below VIN.
       The stage 1 drivers see 2.19 to 2.56 V in the same step.
     - None found. Narrower bypass switches and a longer break-before-make
       delay left the stress at 5.87 to 6.06 V (doc/sizing.rst, section 6).
       Section 3.4 of the plan takes the charge back through the stage
       switches, which the latch stage does not do once N1 is more than
       one Vin above its pumped level.
     - fixed on the schematic by the step-down guards of section 3.2 of
       the plan (U1 to U3). The modes bench reads 4.67 to 5.27 V over five
       corners, and the step from 11 to 01 in run 1 at most 5.270 V at
       ss_cold, in M2's shifter.
   * - P6
     - minor
     - A full lowest-of-three selector for the p-well (devices from the
       well to A and to B gated by N(k-1)), and its n-well counterpart,
       conduct whenever their gate node is far from the others. At start-up
       they join A to B through the well and stage 2 stalls.
     - Not kept. The wells keep the four devices of the plan.
     - closed. Attempt B7 of doc/sizing.rst.
   * - P7
     - minor
     - Under the kit's ngspice settings (compatibility mode hsa) a DC sweep
       of the whole block fell back on gmin stepping at every point and
       ran for more than 8 min without finishing.
     - The lowv bench ramps VHIGH from 1.5 to 7 V in 44 us with the clock
       stopped. The ramp reads the trip about 10 mV high at tt and 60 mV
       high at ss -40 C against a DC sweep of the rail alone.
     - fixed in the bench.
   * - P8
     - minor
     - When a stage is disabled at a step down, the falling EN edge kicks
       the floating middle node of the pull-up NAND in its plate drivers
       below VSS, and the NAND's upper nMOS reads 1.97 to 2.11 V in runs 2
       and 3 of the modes bench, past the 1.95 V row. The junction areas of
       B2 did not remove it.
     - While the stage is off, a pMOS keeper gated by EN in series with an
       nMOS follower on VIN holds the NAND's middle node a threshold below
       VIN, and an nMOS gated by the disable holds the NOR's middle node at
       VSS, which the same bench showed kicked as well. Keepers gated by
       the disable alone came one inverter delay late (doc/sizing.rst,
       section 11.6).
     - fixed on the schematic. The one-stage bench reads 1.856 to 1.882 V
       at five corners, as with no EN step at all, and no driver NAND or
       NOR is named in the modes bench.

   * - P9
     - serious
     - The extracted stage on its own bench takes 32.3 uW more input than
       its schematic at tt, and its efficiency falls 5.4 to 6.8 points over
       five corners. The wiring capacitance that swings with the clock does
       it: the bottom plates, the nets inside the plate drivers, and A and
       B. Three such stages would put the full bench at about 59.8 % at
       ff_hot, under row 3's 60 %.
     - A pair of islands for each plate driver cut the loss from 44 to
       32 uW at tt (doc/sizing.rst, section 9.4). The redraw of the next
       release puts each driver's nMOS island over its pMOS island across
       a shared channel, and its loss is 28.3 uW at tt. Section 9.5 of
       doc/sizing.rst breaks the loss down by net class, and the nets
       inside the drivers take 20.0 uW of it.
     - open. The plate drivers drawn as gate rows and the denser floor
       take the extracted stage to 11.86 to 13.89 uW over its schematic
       and 2.55 to 3.19 points under it over five corners, against the
       plan's 1.5 points (doc/sizing.rst, section 13.4). Listed in
       ``signoff/pending`` as ``segpumpkit:review:P9``.
   * - P10
     - serious
     - The stage as drawn is 23211 um2. Three of them with the rest of the
       plan's section 7 come to about 72150 um2, 36 % over row 6.
     - Two rows under the flying capacitors cut the stage from 30000 um2.
       The guard then grew it to 39809 um2. The redraw of the next release
       with stacked arrays, rows packed to about the arrays' width and
       channels shared by facing rows brought it to 18207 um2
       (doc/sizing.rst, sections 9.3 and 9.4).
     - open. The stage drawn by function is 16088 um2 with a rail band
       for abutment, and three abutted stages are 48265 um2. With the
       plan's 5000 um2 for the other cells they come to about 53300 um2
       before top-level routing, against row 6's 60000 um2
       (doc/sizing.rst, sections 13.2 and 13.5). Listed in
       ``signoff/pending`` under ``pump3:spec:area`` and
       ``pump3:spec:stage_area``.
   * - P11
     - serious
     - The stress run of the short full bench starts VHIGH at 6.65 V, 0.2 V
       over the highest settled level of the five corners (section 10 of
       the plan). With two pMOS diodes in the LOWV stack, the stack's lower
       node sat at VHIGH less 1.05 V at ff 125 C, and the LOWV sink and
       inverter read 5.597 V there, past row 5. At the settled 6.1 V the
       long form had read 5.090 V, so the detector had 0.4 V of margin.
     - The lower diode of the LOWV stack is an nfet_g5v0d10v5 of 100 um on
       the substrate. Its body effect widens its drop as VHIGH rises, and
       the trip stays inside 2.2 to 3.0 V. Attempts with the sink gated
       from VCAS, or a cascode under the stack with the inverter on its
       lower node, either drew four to five times the stack's current or
       left the inverter's input under its threshold (doc/sizing.rst,
       section 6, B10 to B13).
     - fixed. The detector reads 5.110 V at VHIGH 6.65 V and ff_hot, and
       the trip spreads from 2.312 to 2.932 V over five corners. The
       larger nMOS diode slows the detector when VHIGH falls fast. After a
       step from 11 to 00 LOWV rises 0.1 to 0.2 us later than before, and
       code 00 read 0.5 to 1 us after the step is up to 37 mV higher
       (long modes bench, run 2).

   * - P12
     - serious
     - Step from code 00 to 11 in run 1 of the modes bench. About 2 ns
       after the bit edge, the final pfet_01v8 of a plate driver in a
       stage that is just enabled reads 2.002 to 2.094 V from gate to
       drain over five corners, past the 1.95 V row.
     - An enable latch in each stage that passes an enable only while a
       phase is high and a disable only in a dead time, its disable to the
       pull-downs one inverter late (doc/sizing.rst, section 12.3).
     - fixed for the stage on the schematic. Two tests of
       ``tests/test_circuits.py`` enable a stage in a dead time and
       disable one in a phase, at tt and ss -40 C. No stage device leads
       any bench's vstress_lv_v. The modes bench's maximum at that step is
       now the decoder's (P13), so ``pump3:spec:stress_lv_modes`` and
       ``segpumpkit:review:P12`` stay in ``signoff/pending``.
   * - P13
     - minor
     - Step from code 11 to 00 at ss -40 C. With the decoder's gates made
       g5v0d10v5 devices for the kick on its NAND (doc/sizing.rst,
       section 11.6), the 01v8 output inverter of EN1 reads 1.988 V from
       gate to source, against 2.018 V on the NAND before. With the enable
       latch of P12 it reads 1.978 V there and leads the modes bench at
       the step from 00 to 11, 1.915 to 2.011 V.
     - None tried.
     - open. Listed in ``signoff/pending`` as ``segpumpkit:review:P13``.

8 Not examined
==============

The first design review did not examine latch-up through the deep n-well
and the substrate at start-up, since the kit's models have no well bipolars.
It also left out the VCO, the Verilog-A model, LVS and extraction as run,
loss of the clock, and operation at no load. At no load VHIGH rises to about
6.9 V, outside the specification's conditions, and the regulation loop of the
next release is to handle it.
