.. ----------------------------------------------------------------------
.. sizing.rst    sizes and schematic figures of the pump core
.. ----------------------------------------------------------------------

======================
pump3 core sizing
======================

1 Scope
=======

This sheet gives the sizes of the pump core, its hand figures and its
schematic figures. The core is ``Pump(stages=3, bypass=False)``, three latch
stages with their plate drivers and charge-sharing switches, the
non-overlapping clock generator and the stage enables of the decoder. The
bypass path is not built yet, so VHIGH is N3. No part of the core is laid
out yet, and every figure here is a schematic figure.

Figures of the five corners and the mismatch samples come from the sign-off
run of this release, ``signoff run signoff/pump3.toml`` (section 4). The
attempts of section 6 were run outside sign-off, with ngspice on the kit's
``sky130.lib.spice`` sections tt, ss and ff, whose resistance and
capacitance are nominal. At 125 C their figures differ from the sign-off
corners by up to 0.1 V in output and 1 point of efficiency, and at tt they
agree.

2 Sizes
=======

The table gives every size of one stage. All lengths of the 01v8 logic are
0.15 um unless the table says otherwise, and every width above 5 um is
written as fingers of at most 5 um.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Device
     - W / L (um)
   * - Latch nMOS MN1, MN2
     - nfet_g5v0d10v5
     - 10 / 0.5
   * - Latch pMOS MP1, MP2
     - pfet_g5v0d10v5
     - 20 / 0.5
   * - p-well and n-well bias, four of each
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 1 / 0.5
   * - Flying capacitors C1, C2
     - cap_mim_m3_1, four units each
     - 35.205 / 35.205 a unit, 10 pF
   * - Plate driver pull-up, final
     - pfet_01v8
     - 24
   * - Plate driver pull-down, final
     - nfet_01v8
     - 12
   * - Pull-up gate path
     - NAND2, two inverters
     - 1.5 / 1.5, then 1.5 / 3 and 6 / 12 (n / p)
   * - Pull-down gate path
     - NOR2, one inverter
     - 0.75 / 3, then 3 / 6 (n / p)
   * - Charge-sharing switch
     - nfet_01v8
     - 5
   * - Charge-sharing gate
     - NOR2
     - 0.5 / 2 (n / p)

The clock generator is shared by the three stages. Its dead time is set by
the second of two non-inverting stages in each feedback chain.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Part
     - W / L (um), n then p
   * - Clock buffer
     - 0.5 / 1, then 1 / 2
   * - Cross-coupled NOR2 pair
     - 1 / 4 each
   * - Phase buffers
     - 1 / 2, then 3 / 6
   * - Delay stage 1 of each chain
     - 0.42 / 0.84, then 1 / 2
   * - Delay stage 2 of each chain
     - 0.42 / 0.84 with the pMOS at L = 0.75, then 1 / 2
   * - Load on the middle node of stage 2
     - nfet_01v8 gate, 4 / 2

The feedback of each chain is taken from the buffered phase, so the dead
time at the phase nets PH1 and PH2 holds the NOR, the buffers and the chain.

3 Hand figures
==============

``python3 -m segpumpkit.sizing`` prints the figures of the plan from the
output equation of section 3.3 and the efficiency bound of section 8 of the
plan. The table gives them for Vin 1.8 V, 100 uA, 20 MHz and 20 pF a stage.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Output, n = 3, beta = 0
     - 6.450 V
   * - Output, n = 3, beta = 0.05
     - 6.193 V
   * - Output resistance, n = 3
     - 7.5 kohm
   * - Efficiency bound at 6.2 V, alpha = 0
     - 86.1 %
   * - Efficiency bound at 6.2 V, alpha = 0.02
     - 79.7 %

The schematic output at tt, 6.237 V, lies 3.3 % under the hand figure for
beta = 0. ``tests/test_sizing.py`` holds the two within 10 %.

4 Schematic figures at five corners
===================================

The full bench (``benches/full.sp``) runs code 11 from VHIGH 4.5 V for 4 us
and measures over 3 to 4 us. The table gives its figures on the schematic
at the five corners of the specification.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - vout_v (V)
     - efficiency_pct
     - dead_ns
     - ripple_mv
     - vstress_v
     - vstress_lv_v
   * - tt
     - 6.237
     - 76.40
     - 1.825
     - 13.52
     - 2.394
     - 1.919
   * - ss_cold
     - 6.288
     - 77.70
     - 1.975
     - 14.69
     - 2.387
     - 1.925
   * - ss_hot
     - 6.201
     - 74.75
     - 2.101
     - 12.48
     - 2.414
     - 1.918
   * - ff_cold
     - 6.186
     - 75.98
     - 1.620
     - 15.76
     - 2.400
     - 1.915
   * - ff_hot
     - 6.126
     - 69.56
     - 1.777
     - 14.53
     - 2.412
     - 1.919

Rows 1, 3, 4 and 5 and the project's 1.95 V row hold at every corner. The
stretch row of 75 % efficiency is missed at ss_hot and ff_hot. The targets of
section 8 of the plan, 66 % at tt and 63 % at ss_hot, hold with 10 and 11
points to spare. The output is still rising through the window, from
6.194 V in its first period to 6.270 V in its last at tt, and the bench
counts the energy that goes into the 100 pF as output.

The 30 mismatch samples at tt give an output of 6.235 to 6.240 V and a dead
time of 1.680 to 1.880 ns.

5 Where the input power goes
============================

``make breakdown`` runs the core at tt with each part on a VIN source of its
own (``benches/breakdown.sp``) and reads every source with
``python3 -m segpumpkit.measure efficiency``. Its total input, 881.3 uW, and
its efficiency, 76.40 %, equal the full bench's. The output takes 673.4 uW,
about 108.0 uA at 6.238 V, counting the charge into the 100 pF. An ideal
three-stage pump draws 4 x 1.8 V x 108.0 uA = 777.4 uW for that current.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - Drawn (uW)
     - Ideal (uW)
     - Excess (uW)
   * - Charge path into stage 1
     - 198.5
     - 194.4
     - 4.1
   * - Stage 1 plate drivers and logic
     - 223.7
     - 194.4
     - 29.3
   * - Stage 2 plate drivers and logic
     - 221.1
     - 194.4
     - 26.7
   * - Stage 3 plate drivers and logic
     - 217.9
     - 194.4
     - 23.5
   * - Clock generator
     - 20.2
     - 0
     - 20.2
   * - Decoder, CLK, BIT1 and BIT2 sources
     - 0.0
     - 0
     - 0.0

The excess of the drivers, 79.5 uW, holds the charge of their own gates,
their crossover current and the charge of the top-plate parasitics. This
run does not split it further. The clock generator drew 13.8 uW before its
two MOS loads were added (attempt 1 of section 6) and 20.2 uW with them. The
rest of the loss, 104.0 uW, is the drop of the output below (n + 1) Vin
through the output resistance.

6 Attempts
==========

The core met the efficiency targets at its first sizing. The attempts below
mended the clock generator and the bench for the 1.95 V row and set the dead
time.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - No.
     - Change
     - Result
   * - 1
     - Sizes of section 2, delay stage 2 with both devices at L = 3.8 um and
       no load, bench from the operating point alone. Sign-off corners.
     - 6.126 to 6.299 V and 70.35 to 78.25 %, 75.27 % at ss_hot, over the
       targets. Dead time 1.174 ns at ff_cold and 2.327 ns at ss_hot. The
       01v8 row fails at every corner, 2.41 to 2.85 V on the long inverter
       (P1 of doc/design_review.rst).
   * - 2
     - Only the pMOS of the delay inverter long, L = 0.7 um, with a 4 x 2 um
       MOS load. Five direct corners.
     - 01v8 stress 1.903 to 1.934 V, but 2.145 V on a driver pMOS 2.4 ns
       after the start at ss -40 C (P2). Dead time 1.53 ns at ff -40 C to
       1.97 ns at ss 125 C. Efficiency 70.6 to 77.2 %.
   * - 3
     - Bench presets of P2. Direct tt, ss -40 C and ff -40 C.
     - 01v8 stress 1.901 to 1.927 V, vstress_v 2.39 to 2.40 V. Output and
       efficiency unchanged within 0.02 points.
   * - 4
     - Charge-sharing gate widened to 1 / 4 um. Five direct corners.
     - 01v8 stress 1.897 to 1.926 V, no gain, and efficiency 1 point lower
       at tt (75.45 %). Not kept.
   * - 5
     - Delay pMOS at L = 0.8 um, with the gate of attempt 4. Five direct
       corners.
     - Dead time 1.94 ns at tt, 1.71 ns at ff -40 C and 2.24 ns at ss 125 C,
       longer than the plan's 1.8 ns at tt.
   * - 6
     - Delay pMOS at L = 0.75 um, charge-sharing gate back to 0.5 / 2 um
     - The sizes of section 2 and the figures of section 4.
   * - 7
     - Latch switches doubled to 20 / 40 um. Direct tt, ss 125 C, ff 125 C.
     - Section 7.

The planted fault that cuts the latch switches to a quarter gives 4.60 to
5.24 V and 56.69 to 64.79 % over the five corners in the sign-off run, so
row 1 fails at every corner and row 3 at ss_cold, ss_hot and ff_hot. At tt
the faulted copy reads 61.32 %. Run for 12 us at tt outside sign-off, it
settles at 5.24 V and 65.07 %, so the window does not flatter it. The core's
drivers and charge sharing leave enough margin that a quarter-width copy
meets row 3 at tt and ff_cold. The fault that takes the long stage out of one chain gives 0.18 to
0.24 ns.

7 Latch switch width
====================

The signed-off cells ``nswitch`` and ``pswitch`` hold pairs of 20 and 40 um,
twice the core's latch switches. The table compares the two widths in direct
runs with everything else as in section 2.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Latch n / p (um)
     - vout_v (V)
     - efficiency_pct
   * - tt
     - 10 / 20
     - 6.237
     - 76.40
   * - tt
     - 20 / 40
     - 6.308
     - 75.92
   * - ss 125 C
     - 10 / 20
     - 6.128
     - 74.02
   * - ss 125 C
     - 20 / 40
     - 6.275
     - 73.49
   * - ff 125 C
     - 10 / 20
     - 6.223
     - 70.38
   * - ff 125 C
     - 20 / 40
     - 6.286
     - 66.98

The wider switches give 0.07 to 0.15 V more output and cost 0.5 to 3.4
points of efficiency, most at ff 125 C, where their leakage and top-plate
charge grow. Row 3 has less margin than row 1, so the core keeps 10 and
20 um, and the stage layout needs pairs of that size rather than the
present ``nswitch`` and ``pswitch``.

8 Run times
===========

One full bench takes about 52 s of one core at tt on the schematic. The
sign-off run of this release took 9 min 15 s on eight cores, of which the
spec check (35 runs of the full bench) took 255 s and the faults check
300 s.
