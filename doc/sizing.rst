.. ----------------------------------------------------------------------
.. sizing.rst    sizes and schematic figures of pump3
.. ----------------------------------------------------------------------

======================
pump3 sizing
======================

1 Scope
=======

This sheet gives the sizes of ``pump3``, its hand figures and its schematic
figures. The block is ``Pump(stages=3, bypass=True)``: three latch stages
with their plate drivers and charge-sharing switches, the non-overlapping
clock generator, the decoder with stage enables and break-before-make
bypass selects, the VLOW rail with its LOWV detector, and the bypass
switches M1 to M4 with their step-down guards and level shifters. One stage
is laid out and signed off as the cell ``stage`` (section 9). The block as
a whole is not laid out, and every figure of sections 3 to 8 and 11 is a
schematic figure.

The figures of the long bench forms in section 4 come from ``make corners``
of the release before, and those of the short forms that sign-off runs, with
the mismatch samples, from the sign-off run of the release before,
``signoff run signoff/pump3.toml`` (section 10). This release splits the
modes bench into a chain and benches of its steps, moves the stress runs of
full and single into benches of their own, and solves with KLU. Section 8
gives its run times and section 10.5 to 10.7 its figures against the
release before and against the long forms, which ran again. Section 11 gives the
step-down guards of the release before, with the spec check of its sign-off
run. This release draws the flying capacitors as stacked units of the same
capacitance, within 0.02 %, and redraws the stage (section 9). Section 5
keeps the breakdown of the core's and the bypass path's releases at tt, and
adds ff_hot from this release. The lowv bench figures come from
``signoff sim signoff/pump3.toml lowv --samples 0`` with the sizes of
section 2. The attempts of
section 7 were run outside sign-off, with ngspice on the kit's model files
in the order sign-off includes them, or with ``signoff sim`` where the
attempt says so. The core attempts 1 to 7 are those of the core's own
release, run on ``Pump(bypass=False)`` with the latch pMOS at 20 um.

2 Sizes
=======

The table gives every size of one stage. Every nfet_01v8 is at L = 0.15 um
and every pfet_01v8 at L = 0.18 um unless the table says otherwise, and
every width above 5 um is written as fingers of at most 5 um. A pfet_01v8
at 0.15 um leaks about 80 times more at ff 125 C (section 12.2).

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
     - 40 / 0.5
   * - p-well and n-well bias, four of each
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 1 / 0.5
   * - Top-plate clamps MK1, MK2, gate and drain on NIN
     - nfet_g5v0d10v5
     - 1 / 0.5
   * - Flying capacitors C1, C2
     - cap_mim_m3_2 over cap_mim_m3_1, four stacked units each
     - 25.165 / 25.165 under 24.685 / 24.385 a unit, 10.0014 pF
   * - Plate driver pull-up, final
     - pfet_01v8
     - 12
   * - Plate driver pull-down, final
     - nfet_01v8
     - 6
   * - Pull-up gate path
     - NAND2, two inverters
     - 0.75 / 0.75, then 0.75 / 1.5 and 3 / 6 (n / p)
   * - Pull-down gate path
     - NOR2, one inverter
     - 0.42 / 1.5, then 1.5 / 3 (n / p)
   * - Charge-sharing switch
     - nfet_01v8
     - 10
   * - Charge-sharing gate
     - NOR2
     - 0.5 / 2 (n / p)
   * - Enable latch, input inverter and its middle-node holds
     - nfet_01v8, pfet_01v8
     - 0.42 / 0.42 (n / p)
   * - Enable latch, keeper
     - nfet_01v8 of L 4 um, pfet_01v8 of L 2 um
     - 0.42 / 0.42 (n / p)
   * - Enable latch, output and late inverters
     - nfet_01v8, pfet_01v8
     - 0.5 / 1 (n / p)
   * - Enable latch, clock complement
     - nfet_01v8, pfet_01v8
     - 0.42 / 0.42 (n / p)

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
     - 0.42 / 0.84 with the pMOS at L = 0.15, then 1 / 2
   * - Delay stage 2 of each chain
     - 0.42 / 0.84 with the pMOS at L = 0.55, then 1 / 2
   * - Load on the middle node of stage 2
     - nfet_01v8 gate, 4 / 2

The feedback of each chain is taken from the buffered phase, so the dead
time at the phase nets PH1 and PH2 holds the NOR, the buffers and the chain.

The bypass path adds the parts below. Every g5v0d10v5 device of the path is
at L = 0.5 um unless the table says otherwise. M2 to M4 and their shifters
sit in the stage netlist, M1 and its shifter in the top level.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Device
     - W / L (um)
   * - Bypass switches M1 to M4
     - pfet_g5v0d10v5, 8 fingers
     - 40 / 0.5
   * - n-well pair of each switch
     - pfet_g5v0d10v5
     - 1 / 0.5
   * - Shifter latch pMOS, on VHIGH
     - pfet_g5v0d10v5
     - 2 / 0.5
   * - Shifter pMOS cascodes, gate VLOW, body on own source
     - pfet_g5v0d10v5
     - 4 / 0.5
   * - Shifter nMOS cascodes, gate VCAS
     - nfet_g5v0d10v5
     - 4 / 0.5
   * - Shifter pull-downs, gate IN and INB
     - nfet_g5v0d10v5
     - 4 / 0.5
   * - Shifter floors, gate FLOOR
     - nfet_g5v0d10v5
     - 0.42 / 4
   * - Second path, cascode on VCAS and switch
     - nfet_g5v0d10v5, two in series
     - 4 / 0.5 each
   * - Second-path gates, inverters supplied by LOWV
     - nfet_01v8, pfet_01v8
     - 0.5 / 1 (n / p)
   * - Shifter input inverters
     - nfet_01v8, pfet_01v8
     - 0.5 / 1 (n / p)

The rail takes VLOW, VCAS, FLOOR and LOWV from VHIGH. Its reference stack
runs from VHIGH through three pMOS diodes (taps T1, FLOOR, GN), an nMOS
diode (tap MID) and a pMOS diode (tap GP) into a sink. Every pMOS diode has
its own n-well tied to its source. The follower pair copies the last two
diodes, so VLOW sits at MID and is driven both ways. VCAS is the higher of
VIN and GN.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Device
     - W / L (um)
   * - Stack diodes, four pMOS and one nMOS
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 1 / 1
   * - VLOW follower, nMOS from VHIGH and pMOS to VSS
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 1 / 1
   * - Sinks of the stack, of VLOW and of the LOWV stack, gate VIN
     - nfet_g5v0d10v5, one each
     - 0.42 / 20
   * - VCAS selector pair
     - pfet_g5v0d10v5
     - 1 / 0.5
   * - LOWV stack, upper diode, a pMOS in its own n-well
     - pfet_g5v0d10v5, 12 fingers
     - 60 / 0.5
   * - LOWV stack, lower diode, an nMOS on the substrate
     - nfet_g5v0d10v5, 20 fingers
     - 100 / 0.5
   * - LOWV inverter on VIN
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 0.42 / 8, 8 / 0.5
   * - LOWV buffers
     - nfet_01v8, pfet_01v8
     - 0.5 / 1, then 1 / 2

Each sink is one long device rather than the cascoded pair of the plan. With
two devices in series, the kit's model pumped charge into the middle node
while VIN ramped, and that node read 9 to 21 V in the startup bench (P4 of
doc/design_review.rst). The bleed sink on VLOW takes VLOW to 0 V at low
VHIGH, where the follower's pMOS alone stops one threshold above VSS.

The decoder enables stage k while the code is at least k. Its select k is
high while both the code and the code delayed through the bit delay lines
equal k - 1, so at a step the old select falls at once and the new one rises
a delay later. Each bit has two delay stages, each a slow inverter
(nfet_01v8 0.42 / 2, pfet_01v8 0.42 / 1) with a 4 x 4 um MOS load and a
0.5 / 1 inverter. The decoder's NAND and NOR gates are g5v0d10v5 devices
(section 11.6). The gaps between the old select falling and the new one
rising are 15.1 to 17.2 ns at tt over the six steps of
tests/test_circuits.py. The other corners were not run again with these
gates. With 01v8 gates the gaps had been 12.7 and 7.0 ns at ff -40 C and
22.0 and 15.7 ns at ss 125 C for 11 to 00 and 00 to 11.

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
   * - Output, n = 2, beta = 0.05
     - 4.729 V
   * - Output, n = 1, beta = 0.05
     - 3.264 V
   * - Output resistance, n = 3
     - 7.5 kohm
   * - Efficiency bound at 6.2 V, alpha = 0
     - 86.1 %
   * - Efficiency bound at 6.2 V, alpha = 0.02
     - 79.7 %

The schematic output at tt, 6.259 V, lies 3.0 % under the hand figure for
beta = 0. ``tests/test_sizing.py`` holds the two within 10 %.

Section 6.1 of the plan bounds the settled output of code 10 at 4.3 V and
calls it the hand output for n = 2 less 0.5 V. sizing.py gives 4.729 V at
beta = 0.05 and 4.900 V at beta = 0, which less 0.5 V are 4.229 V and
4.400 V. The project row keeps the plan's own 4.3 V.

4 Schematic figures at five corners
===================================

The long forms ran again on this release's netlist, and section 10.7 gives
their full, single and startup figures, sections 10.2 and 10.6 those of the
modes bench. The tables of this section keep the release before's.

The long forms of this section ran in ``make corners`` of the release
before, without the step-down guards, the keepers of P8 and the g5v0d10v5
decoder gates, and were not run again. Their modes figures are superseded
by section 11.4, which gives the short modes bench with the guards at five
corners. The figures of full, single and startup in the sign-off run of
this release lie within a few millivolts and tenths of a point of the short
forms of the release before (``signoff/pending``).

Every bench of the block ran in its long form (benches/long/, section 10) on
the schematic at the five corners of the specification, in ``make corners``
of this release. Run 3 of the long modes bench timed out at four corners on
a loaded machine and ran again there as a deck of that run alone (section
10.2). The lowv bench figures come from ``signoff sim signoff/pump3.toml lowv
--samples 0``. The full bench runs code 11 from VHIGH 4.5 V for 4 us and
measures over 3 to 4 us.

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
     - 6.259
     - 72.96
     - 1.874
     - 14.37
     - 4.704
     - 1.906
   * - ss_cold
     - 6.361
     - 75.75
     - 2.072
     - 14.14
     - 5.059
     - 1.913
   * - ss_hot
     - 6.271
     - 72.00
     - 2.084
     - 13.04
     - 4.582
     - 1.892
   * - ff_cold
     - 6.171
     - 72.10
     - 1.660
     - 16.70
     - 4.849
     - 1.902
   * - ff_hot
     - 6.115
     - 65.13
     - 1.831
     - 16.26
     - 4.638
     - 1.891

Rows 1, 3, 4 and 5 and the 1.95 V row hold at every corner, and the targets
of section 8 of the plan, 66 % at tt and 63 % at ss_hot, hold with 6.96 and
9.00 points to spare. The bypass path costs 3.4 points at tt and 4.4 at
ff_hot against the core's release (76.40 % and 69.56 %), section 5 says
where. The worst device of every corner is in the rail, the follower nMOS
(VHIGH to VLOW) or the LOWV sink. Section 10.3 gives the 30 mismatch
samples of the short form that sign-off runs.

The single bench runs code 01 from VHIGH 2.8 V with the window of the full
bench.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - vout_v (V)
     - vstress_v
     - vstress_lv_v
   * - tt
     - 3.302
     - 3.053
     - 1.875
   * - ss_cold
     - 3.330
     - 3.155
     - 1.906
   * - ss_hot
     - 3.300
     - 2.867
     - 1.892
   * - ff_cold
     - 3.281
     - 3.136
     - 1.875
   * - ff_hot
     - 3.261
     - 2.784
     - 1.891

Row 2 holds with 0.16 V at ff_hot, the corner of R6 (ff at 125 C with low
resistance and capacitance). M2's gate sits at 0.91 to 1.02 V in code 01
(direct runs of attempts B1 and B2 at tt and ss -40 C).

The startup bench starts every node at 0 V and ramps VIN in 100 ns.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - startup_us
     - vhigh_end_v (V)
     - pwell_fwd_v (V)
     - vstress_v
     - vstress_lv_v
   * - tt
     - 3.65
     - 6.299
     - 0.557
     - 4.710
     - 1.921
   * - ss_cold
     - 4.35
     - 6.393
     - 0.761
     - 5.069
     - 1.917
   * - ss_hot
     - 3.45
     - 6.317
     - 0.506
     - 4.606
     - 1.892
   * - ff_cold
     - 4.15
     - 6.205
     - 0.673
     - 4.859
     - 1.930
   * - ff_hot
     - 3.35
     - 6.163
     - 0.529
     - 4.664
     - 1.906

The p-well forward bias misses its 0.3 V row at every corner. It is not a
start-up effect alone: at tt it reads 0.41 to 0.49 V in every interval of
the run from 1 to 8 us (``signoff sim`` of attempt B3), where a plate edge drops
A or B faster than the 1 um bias device moves the well.

The long modes bench runs three times from a code 11 preset. The first table
gives the settled levels and the drift, the second each run's stress and
peak reverse current in the order run 1, run 2, run 3.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - vhigh_11_v
     - vhigh_10_v
     - vhigh_01_v
     - vhigh_00_v
     - vhigh_up_v
     - drift_mv
   * - tt
     - 6.301
     - 4.817
     - 3.299
     - 1.756 to 1.764
     - 5.291
     - 4.31
   * - ss_cold
     - 6.396
     - 4.877
     - 3.315
     - 1.752 to 1.779
     - 4.948
     - 8.10
   * - ss_hot
     - 6.316
     - 4.821
     - 3.300
     - 1.753 to 1.790
     - 5.418
     - 5.26
   * - ff_cold
     - 6.224
     - 4.765
     - 3.275
     - 1.759 to 1.762
     - 4.843
     - -2.03
   * - ff_hot
     - 6.177
     - 4.726
     - 3.263
     - 1.759 to 1.760
     - 5.280
     - -1.88

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - vstress_v (V)
     - vstress_lv_v (V)
     - reverse_ma (mA)
   * - tt
     - 5.900, 4.992, 4.973
     - 2.302, 2.049, 2.028
     - 1.226, 5.135, 3.366
   * - ss_cold
     - 5.683, 5.275, 5.254
     - 2.389, 2.096, 2.140
     - 1.354, 5.483, 3.414
   * - ss_hot
     - 5.880, 4.671, 4.671
     - 2.556, 1.966, 2.387
     - 1.161, 4.179, 2.973
   * - ff_cold
     - 5.780, 5.107, 5.081
     - 2.340, 2.073, 2.044
     - 1.246, 5.655, 3.643
   * - ff_hot
     - 6.021, 4.699, 4.698
     - 2.187, 2.000, 2.010
     - 1.366, 4.365, 3.200

Every settled level and the drift hold. Run 1 holds the stress faults of P5
in doc/design_review.rst, where stage 1 locks after the step from 11 to 01.
Runs 2 and 3 step to code 00 through M1, whose gate follows VLOW + abs(Vtp)
down, and read at most 5.28 V. The 01v8 figures of runs 2 and 3 come from
the driver gates of a stage at its disable edge (P8). The climb from code 00
misses 5.0 V at ff_cold and ss_cold. At a step to code 00 VIN takes back up
to 5.65 mA averaged over one period (run 2, ff_cold). The charge of the
100 pF from 6.3 V to 1.75 V is 455 pC. Code 00 read 0.5 to 1 us after the
step from 11 sits up to 37 mV above its level after the other steps (1.790 V
at ss_hot), since the LOWV stack of section 2 follows a fast fall of VHIGH
0.1 to 0.2 us later than before (P11 of doc/design_review.rst).

The lowv bench ramps VHIGH from 1.5 to 7 V with the clock stopped.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - lowv_trip_v
     - vlow_at_62_v
     - vcas_at_62_v
     - floor_at_62_v
     - vlow_at_34_v
   * - tt
     - 2.612
     - 1.559
     - 2.928
     - 4.019
     - 0.262
   * - ss_cold
     - 2.932
     - 1.278
     - 2.534
     - 3.843
     - 0.038
   * - ss_hot
     - 2.422
     - 1.906
     - 3.287
     - 4.258
     - 0.464
   * - ff_cold
     - 2.732
     - 1.398
     - 2.757
     - 3.905
     - 0.077
   * - ff_hot
     - 2.312
     - 2.103
     - 3.465
     - 4.377
     - 0.526

The trip holds 2.2 to 3.0 V at every corner, with 112 mV of margin at the
low end and 68 mV at the high end. VLOW at 6.2 V spreads from 1.28 to 2.10 V, and the closed gate of M4
sits at 2.33 to 2.80 V in code 11 (direct runs of attempt B2).

5 Where the input power goes
============================

``make breakdown`` runs the block at tt in code 11 with each part on a VIN
source of its own (``benches/breakdown.sp``) and reads every source with
``python3 -m segpumpkit.measure efficiency``. Its total input, 903.7 uW, and
its efficiency, 72.98 %, agree with the full bench's 904.3 uW and 72.97 %.
The output takes 659.6 uW, about 105.4 uA at 6.260 V, counting the charge
into the 100 pF. An ideal three-stage pump draws 4 x 1.8 V x 105.4 uA =
758.6 uW for that current.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - Drawn (uW)
     - Ideal (uW)
     - Excess (uW)
   * - Charge path into stage 1 and M1
     - 200.1
     - 189.7
     - 10.4
   * - Stage 1 plate drivers and logic
     - 230.1
     - 189.7
     - 40.4
   * - Stage 2 plate drivers and logic
     - 227.5
     - 189.7
     - 37.8
   * - Stage 3 plate drivers and logic
     - 224.8
     - 189.7
     - 35.1
   * - Clock generator
     - 21.3
     - 0
     - 21.3
   * - Decoder, rail, M1's shifter, CLK, BIT1 and BIT2
     - 0.0
     - 0
     - 0.0

The drivers' excess, 113.3 uW, is 33.8 uW more than the core's release
(79.5 uW). The latch pMOS at 40 um loads A and B with twice the gate, and
the stage netlists now carry junction areas. The rail and the shifters draw
nothing from VIN. The rail with four shifters takes 4.08 uA from VHIGH in
an operating point at VHIGH 6.2 V and tt (about 25 uW), which the table
counts as lost output. The rest of the loss, 99.0 uW with those 25 uW, is
the drop of the output below (n + 1) Vin through the output resistance and
M4.

The same breakdown at ff_hot, ``make breakdown CORNER=ff TEMP=125 RC=low``,
set against tt, shows where row 3 loses its margin. The MIM capacitors
follow the kit's cap corner, so ff_hot takes the low capacitors with the ff
devices. The table gives each source at both corners from the runs of this
release on the netlist with stacked arrays. The block reads 6.257 V and
72.77 % at tt, and 6.113 V and 64.59 % at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Source
     - tt (uW)
     - ff_hot (uW)
     - Change (uW)
   * - Charge path into stage 1 and M1
     - 200.78
     - 202.37
     - 1.59
   * - Stage 1 plate drivers and logic
     - 231.51
     - 257.77
     - 26.26
   * - Stage 2 plate drivers and logic
     - 228.92
     - 254.86
     - 25.94
   * - Stage 3 plate drivers and logic
     - 225.61
     - 251.03
     - 25.42
   * - Clock generator
     - 21.30
     - 32.93
     - 11.63
   * - Decoder, rail and M1's shifter
     - 0.00
     - 2.22
     - 2.22
   * - Total
     - 908.15
     - 1001.22
     - 93.07

The plate drivers take 77.6 uW of the 93.1 uW more that ff_hot draws, and
the clock generator 11.6 uW. The charge path barely changes, and the output
falls by 14.1 uW for 0.144 V less. What inside the drivers takes the extra
power, crossing current at the faster edges or leakage at 125 C, was not
split further.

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

In the core's release the planted fault that cuts the latch switches to a
quarter gave 4.60 to 5.24 V and 56.69 to 64.79 %. With the latch pMOS at
40 um the quarter-width copy keeps 10 um of pMOS and reads 5.147 to 5.760 V
and 60.33 to 68.68 % in this release's sign-off run, so row 1 catches it at
ss_hot and ff_hot and row 3 at no corner. The fault that takes the long
stage out of one chain gives 0.193 to 0.271 ns, and the fault that ties M2's
gate to the other latch node of its shifter gives 2.070 to 2.386 V in the
single bench.

The bypass path took the attempts below. B1 to B9 are in the order they
were run, and each row names where it ran.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - No.
     - Change
     - Result
   * - B1
     - First netlist of the path, sinks as cascoded pairs, LOWV stack of
       two 30 / 0.5 um diodes. Direct runs of full, single, startup and
       modes at tt and of full at the four other corners.
     - Full 6.085 to 6.264 V, single 3.245 to 3.303 V, start-up to 6.26 V.
       The stress post read 18.9 V and 21.1 V on the middle nodes of the
       sink pairs during the VIN ramp, and 2.04 to 2.30 V on 01v8 devices.
   * - B2
     - Junction areas and perimeters on every MOS line (0.29 um of
       diffusion a finger, as the field's schematics give them), the
       pull-down NOR of each driver with its disable input next to VIN.
     - 01v8 stress of the full bench 1.88 V at tt (1.92 V before), single
       bench 1.88 to 1.91 V. The sink middle nodes still read 9 V.
   * - B3
     - Latch pMOS 20 to 40 um for the climb from code 00 (section 7).
     - VHIGH 2 us after the step 4.81 V at tt before, 5.29 V after in the
       modes bench.
   * - B4
     - Each sink one 0.42 / 20 um device. Second-path gates from inverters
       supplied by LOWV instead of NAND gates. LOWV stack 40 um.
       ``signoff sim`` of startup and modes at five corners.
     - Startup bench 4.71 to 5.07 V of stress, 01v8 1.89 to 1.93 V,
       start-up end 6.16 to 6.39 V. The modes bench read the step faults of
       P5 and P6 of doc/design_review.rst.
   * - B5
     - Well bias devices 1 to 4 um. Direct startup runs of 0.4 us at tt and
       ss -40 C.
     - p-well forward bias 0.557 to 0.524 V at tt and 0.762 to 0.722 V at
       ss -40 C. Not kept.
   * - B6
     - The p-well's junction to its deep n-well on NOUT added with the
       kit's pw2dn parasitic diode model, 200 um2 and 60 um.
     - The transient stopped at 6.8 ns with too small a time step. Not
       kept.
   * - B7
     - Six bias devices a well, adding p-well to A and to B gated by NIN and
       n-well to A and to B gated by NOUT, at 1 and 4 um.
     - Forward bias 0.43 to 0.50 V, but at start-up the added devices
       connect A to B through the well, stage 2 stalls with N2 at -1.26 V
       and the start-up ends at 3.34 to 4.09 V at three corners. Not kept.
   * - B8
     - Bit delay stages of the decoder at L = 2 / 1 um with a 4 x 4 um load
       (L = 4 um and a 2 x 2 um load before). Codes 01 and 10 held 4 us in
       the modes bench.
     - The decoder left the 01v8 list (2.35 V before). Drift 2.0 to 8.0 mV
       at five corners (up to 205 mV before, with code 01 still falling).
   * - B9
     - LOWV stack 40 to 60 um, lowv bench as a 44 us ramp.
     - Trip 2.244 to 2.960 V at five corners (2.297 to 2.992 V at 40 um).
   * - B10
     - LOWV sink gated from VCAS instead of VIN. Rail alone, VHIGH ramped
       1.5 to 7 V at five corners.
     - Trips unchanged, since VCAS equals VIN at the trip. The detector's
       worst device at VHIGH 6.65 V falls from 5.597 to 5.339 V at
       ff 125 C, but its current at VHIGH 6.2 V rises from 0.86 to
       3.7 uA at tt and 4.6 uA at ff 125 C. Not kept.
   * - B11
     - A cascode of 1 / 0.5 um under the LOWV stack, gated by VIN or by
       VCAS, with the inverter on its lower node, and the inverter resized
       for a lower threshold. Rail alone, five corners.
     - The lower node tops out at 0.73 V (ss -40 C) to 1.04 V (ff 125 C),
       under the inverter's threshold, so LOWV never falls. With the
       inverter resized the trips spread from 1.57 to 5.02 V. Not kept.
   * - B12
     - The lower LOWV diode an nfet_g5v0d10v5 of 60 / 0.5 um on the
       substrate. Rail alone, then the lowv bench in pump3, five corners.
     - Worst detector device at VHIGH 6.65 V 4.295 to 5.080 V, trips
       2.344 to 2.949 V, current unchanged.
   * - B13
     - As B12 at 100 / 0.5 um (kept). ``signoff sim`` of the lowv bench at
       five corners.
     - Trips 2.312 to 2.932 V, 0.112 V above the low end and 0.068 V
       under the high end. The stress run of the full bench at ff_hot
       reads 5.110 V on the LOWV sink.
   * - B14
     - p-well to A and to B gated by the other node (XMBN1 and XMBN2) at
       8 um in two fingers, and p-well to A and to B gated by NIN at 1 um
       (XMBN5 and XMBN6), as R9's fresh attempt with the stage's redraw.
       ``signoff sim`` of the startup bench on the schematic of a copy of
       the tree before the stacked arrays, at tt, ss_cold and ff_hot.
     - Forward bias 0.383, 0.446 and 0.343 V against 0.557, 0.760 and
       0.527 V before. The start-up ends at 6.146 to 6.380 V, as before,
       but the 01v8 row reads 1.984 V at ff_hot on stage 1's xmndb. Every
       miss falls in the first 0.13 us, at the first plate edges while VIN
       still ramps, before A and B lie a threshold apart. Not kept, and
       ss_hot, ff_cold and the full bench were not run.

Short runs of ngspice outside sign-off, 0.2 to 1.5 us from the start,
tried further clamps after B14. Wider devices gated by the other node
remove the bias of the later edges but not of the first edge in stages 2
and 3, 0.42 and 0.39 V at ss -40 C with 16 um. Clamps gated by NIN or by VIN
hold the well halfway between A and B once both lie under NIN, as in B7.
Clamps gated by the plates bring the first edge to about 0.2 V, add 0.5 V
at the next edge, and put about 6.3 V across a gate in stage 3. R9 stays
open, and the remaining bias is the stage's first edges during the VIN
ramp.

Three further runs tried the 11 to 01 step alone at ss 125 C, from the
code 11 preset with the step at 0.3 us (1.3 us runs). As built the worst
device read 5.93 V, with M1 to M4 at 10 um instead of 40 um 6.06 V, and with
six bit delay stages a bit instead of two 5.87 V. None brings the stage 1 latch
under 5.5 V (P5 of doc/design_review.rst).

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
charge grow. The core's release kept 10 and 20 um for that reason.

The climb from code 00 then set the pMOS width. From VHIGH 1.8 V the pump
delivers less current than its settled output resistance predicts, because
each latch pMOS transfers charge with only Vin of gate drive and runs
saturated while A or B is far above N(k). The table gives VHIGH 2 us after a
start from VHIGH 1.8 V with the inner nodes from the operating point, direct
runs at tt (code 11, 100 uA, 100 pF), and the full bench's efficiency at
ff 125 C for the same sizes with the bypass path in place.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Latch n / p (um)
     - VHIGH at 2 us, tt (V)
     - vout_v, ff 125 C (V)
     - efficiency_pct, ff 125 C
   * - 10 / 20
     - 4.446
     - 6.080
     - 66.78
   * - 10 / 30
     - 4.820
     - 6.125
     - 66.68
   * - 10 / 40
     - 4.992
     - 6.134
     - 66.25
   * - 20 / 40
     - 4.936
     - not run
     - not run

The block keeps 10 and 40 um. The pMOS pair of the signed-off ``pswitch``
now has the stage's size, and the nMOS pair of ``nswitch`` is still twice
the stage's.

8 Run times
===========

8.1 Benches
-----------

The table gives each bench of the sign-off run, its simulated time at one
corner, its jobs, and the wall time of its jobs in the clean-clone
``.ci/run`` of commit 9e10be2 on eight cores (section 8.3), read from the
times of each job's files under build/signoff/pump3/spec. Each job is one
bench at one corner or sample, and ran beside up to seven others. Core
minutes are the sum of a bench's job times. KLU solves every deck but the
guard bench (section 8.5).

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 16 16 14 12

   * - Bench
     - Simulated (us)
     - Jobs
     - Job at tt (s)
     - Jobs, least to most (s)
     - Seconds per us at tt
     - Core min
   * - full
     - 1.5
     - 5
     - 48
     - 36 to 62
     - 32
     - 4.1
   * - full, 30 samples
     - 1.5
     - 30
     - 
     - 35 to 57
     - 
     - 21.2
   * - fullstress
     - 0.5
     - 5
     - 18
     - 12 to 17
     - 36
     - 1.2
   * - single
     - 1.5
     - 5
     - 36
     - 36 to 54
     - 24
     - 3.7
   * - singlestress
     - 0.5
     - 5
     - 13
     - 13 to 19
     - 26
     - 1.2
   * - startup
     - 8.0
     - 5
     - 193
     - 193 to 252
     - 24
     - 17.7
   * - modes
     - 13.5
     - 5
     - 381
     - 340 to 454
     - 28
     - 31.1
   * - step_11_01
     - 2.3
     - 5
     - 68
     - 49 to 81
     - 30
     - 5.2
   * - step_11_00
     - 2.3
     - 5
     - 51
     - 50 to 70
     - 22
     - 4.9
   * - step_10_00
     - 1.8
     - 5
     - 52
     - 41 to 64
     - 29
     - 4.1
   * - release
     - 3.2
     - 5
     - 72
     - 72 to 114
     - 23
     - 7.0
   * - lowv
     - 44, clock stopped
     - 5
     - 9
     - 7 to 10
     - not counted
     - 0.7
   * - guard
     - DC sweeps
     - 5
     - 
     - 7 to 30
     - not counted
     - 1.0
   * - Spec check
     - 220.5
     - 120
     - 
     - 
     - 
     - 103.3

A simulated microsecond costs 22 to 36 s of a core in this run, against 42.8
to 48.7 s for the benches of the release before pinned to one core beside
other runs, and 92.0 s for its modes deck beside a sign-off run (the table of
this section in that release). A run of one corner at a time on a quiet core
took 26.7 s a microsecond, 53.4 s for the 2.0 us full deck of the release
before at tt with Sparse. The stage bench, which no row reads, is not run
by sign-off.

8.2 Budget
----------

The table counts the simulated microseconds of one CI run in the forms of the
release before and of this release, with the core minutes of the release
before at the rates of its section 8.1 and those of this release as measured
in section 8.1.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Work
     - Before (us)
     - Before (core min)
     - Now (us)
     - Now (core min)
   * - full at five corners, with its stress run before
     - 10
     - 7.1
     - 7.5
     - 4.1
   * - 30 mismatch samples of full
     - 60
     - 42.8
     - 45
     - 21.2
   * - fullstress and singlestress at five corners
     - in full and single
     - 
     - 5
     - 2.4
   * - single at five corners, with its stress run before
     - 10
     - 7.6
     - 7.5
     - 3.7
   * - startup at five corners
     - 40
     - 32.5
     - 40
     - 17.7
   * - modes at five corners, nine runs before and the chain now
     - 115.5
     - 177.1
     - 67.5
     - 31.1
   * - step_11_01, step_11_00, step_10_00 and release at five corners
     - in modes
     - 
     - 48
     - 21.2
   * - faults on full and single, four entries at five corners
     - 40
     - 29.0
     - 30
     - 14.0
   * - fault step_guard_removed at five corners
     - 115.5, release only
     - 177.1
     - 11.5
     - 5.5
   * - lowv and guard at five corners
     - not counted
     - 1.7
     - not counted
     - 1.7
   * - Total in CI
     - 275.5
     - 298
     - 262
     - 122.6

The split takes the stress runs out of the 30 samples and the four faults
on full and single, 22.5 us. The modes work goes from 115.5 us to 67.5 us
for the chain and 48 us for the split benches, about the same, since the
chain keeps every wait. The
fault step_guard_removed runs in CI again, on 11.5 us instead of 115.5. The
simulated total falls by 5 % only. The core minutes fall by more than half,
from KLU (section 8.5) and from cores that no longer wait on one long job.

8.3 CI on eight cores
---------------------

``.ci/run`` ran on a clean clone of commit 9e10be2 with an empty HOME and a
copy of the shared folder beside it, on this eight-core machine with no
other run. The table gives the wall time of each step as ``.ci/run`` prints
it, and the checks as sign-off prints them.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Step
     - Wall time (s)
   * - pip install and the rest, by difference
     - 6
   * - make views
     - 3
   * - pytest, 403 tests on eight workers
     - 56
   * - make check
     - 16
   * - make sweep-signoff
     - 11
   * - signoff run, all checks
     - 1129
   * - of which drc, lvs, pex, lef and rebuilt
     - 6, 2, 2, 1 and 1
   * - of which spec
     - 801
   * - of which faults
     - 328
   * - Whole .ci/run
     - 1221 (20.4 min)

The run took 7500 s of user time, 125 core minutes. It ended with SIGNOFF
FAIL, since the guard bench lost one release crossing under KLU at ss_cold
(section 8.5). The guard bench now solves with Sparse, and that bench takes
about 20 s of one core, so the times above stand. The 33 minutes of
section 10.1 of the plan are met with 12.6 minutes to spare.

Sign-off runs every bench at every corner and sample as one job, eight at
once, and starts them in the order of the rows that read them. The run
shows the specification's rows first, in the order of the locked limits
file: full and single at five corners started at once, startup at 44 to
47 s, modes at 62 to 237 s as earlier jobs ended, then the 30 samples of
full. The project's rows follow in the order of signoff/pump3.toml, whose
split benches stand first among them: step_11_01 at 554 s, then
step_11_00, step_10_00, release, fullstress, singlestress, lowv and guard.
The longest job was modes at ff_cold, 454 s from 237 s, and the spec check
ended at 801 s, 110 s after it. The order of the locked rows cannot be
changed, so modes starts after startup's five jobs.

The faults check starts when the spec check has ended. Each fault's copy ran
its five corners one after another on one core, and the seven faults ran
side by side. step_guard_removed took 327 s, 65 s a corner, and set the
check's time. The other faults on benches took 200 to 217 s.

8.4 CI on two cores
-------------------

``.ci/run`` ran on a clean clone of commit f9d8948, with the benches of
section 8.3 and the guard bench on Sparse, with an empty HOME under
``taskset -c 0,1`` on this eight-core machine and no other run beside it.
The table gives the wall time of each step.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Step
     - Wall time (s)
   * - pip install and the rest, by difference
     - 5
   * - make views
     - 5
   * - pytest, 403 tests on two workers
     - 130
   * - make check
     - 14
   * - make sweep-signoff
     - 13
   * - signoff run, all checks
     - 3404
   * - of which drc, lvs, pex, lef and rebuilt
     - 6, 8, 8, 1 and 0
   * - of which spec
     - 2803
   * - of which faults
     - 600
   * - Whole .ci/run
     - 3571 (59.5 min)

``.ci/run`` ended with exit 0 and SIGNOFF OPEN after 59.5 minutes, 29 s
inside the sixty of the statement of work. It took 6721 s of user time. The
spec check's jobs came to 93.0 core minutes, and its longest job was modes
at ff_cold, 389 s. Two faults ran at a time, each on one core, and
step_guard_removed took 269 s.

An earlier run of commit 02b4c72, the same benches, took 62.3 minutes (spec
2919 s, faults 637 s, pytest 140 s) while the long forms of section 10.7 ran
on four of the other cores for its first 47 minutes. Sixty minutes on two
cores is therefore met by half a minute on a quiet machine and missed on a
shared one, and the extracted pump's benches, about 1.7 times slower, are
not in it yet. R8 of doc/design_review.rst stays listed with both figures.

The release before's run on two cores follows.

``.ci/run`` ran on a clean clone of 6d4dcb5 with an empty HOME under
``taskset -c 0,1`` on this eight-core machine. In its first quarter hour the
runs of section 8.1 and of the attempts below used up to five of the other
cores. The table gives the wall time of each step.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Step
     - Wall time (s)
   * - pip install and the rest, by difference
     - 9
   * - make views
     - 3
   * - pytest, 268 tests
     - 308
   * - make check
     - 19
   * - make sweep-signoff
     - 21
   * - signoff run, all checks
     - 6513
   * - of which drc, lvs, pex and lef
     - 18, 21, 20 and 1
   * - of which spec
     - 5215
   * - of which faults
     - 1297
   * - Whole .ci/run
     - 6873 (114.6 min)

``.ci/run`` ended with exit 0 and SIGNOFF OPEN after 114.6 minutes. The goal
of sixty minutes on two cores is not reached, and R8 of
doc/design_review.rst stays listed with this figure. The lock check read N/A
there, since the clone had no shared lock folder beside it. The largest item
is the full bench with its 30 mismatch samples and three faults, 71.3 core
minutes. The table gives the three attempts at it, each run at tt with
ngspice on one core, A2 and A3 beside the timed run.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - No.
     - Change
     - Result
   * - A1
     - tmax 1 ns instead of 0.5 ns (section 10.4)
     - 5 % less user time, 100.8 s against 106.6 s at tt on the netlist before the LOWV change. Efficiency 0.38 points higher and the least dead time 0.042 ns longer, two rows read on the passing side. Not kept.
   * - A2
     - No stress run under mismatch, where no row reads stress. The deck reads MC_MM_SWITCH through .csparam and writes a stand-in raw file instead.
     - A sample takes 69.5 s of user time against 85.6 s, which would save about 8 core minutes over 30 samples. The stand-in raw file held the measured output as a vector, and the stress post refused it. Not kept, and not mended within this release.
   * - A3
     - .option reltol=2e-3 in place of the default
     - 72.6 s against 85.6 s at tt, 15 % less. Efficiency 0.44 points higher, on the passing side, and the least dead time 0.13 ns shorter, past the 0.05 ns of section 10.3. Not kept.

8.5 KLU
-------

ngspice 45 here is built with KLU and solves with Sparse 1.3 unless a deck
asks for KLU. The full deck of the release before ran at tt in copies with
and without ``.option klu``, pinned to one core beside other runs, with
``rusage all`` after each transient. The table gives five pairs of 0.3 us
runs taken in turn.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Solver
     - Median user (s)
     - Least (s)
     - Most (s)
     - Time points
     - Iterations
   * - Sparse
     - 12.01
     - 10.30
     - 13.82
     - 1381
     - 5265
   * - KLU
     - 8.40
     - 7.90
     - 9.95
     - 1381
     - 5266

KLU was faster in all five pairs, with a median ratio of 0.720 in user time
and 0.727 in wall time. About a third of the gain lies in the operating
point, where Sparse's dynamic gmin stepping fails and falls back on true
gmin stepping. On the whole deck, 1.5 us and then 0.5 us, KLU took 52.1 s
against 65.2 s, a ratio of 0.80, and 0.86 on the 1.5 us run alone. Every
figure of the deck agreed to four digits but the 01v8 stress of the 0.5 us
run, 1.8675 V against 1.8793 V, where a time step falls 3 ps apart on a
30 ps edge of a clock delay node.

The CI run of section 8.3 then ran every bench with KLU at five corners.
Against the Sparse runs of section 10.5 its figures agree to four digits in
the modes, release, single and singlestress benches, and differ by at most
0.0118 V (fullstress 01v8 stress at tt, the edge above), 0.0046 points of
efficiency, 0.0016 V of stress and 0.12 mV of drift elsewhere. The guard
bench's DC sweep under KLU lost the release crossing with its node at N1 at
ss_cold, where Sparse reads 135.6 mV, so guard.sh asks for Sparse. KLU is
kept in ``[spice] options`` for every other bench.

8.6 Disk
--------

The benches leave the device-internal nodes (#body, #dbody, #sbody) out of
their raw files, since no measure reads them and they made up six sevenths of
each file. ``.ci/run`` on a clean clone of 9a09328, before that change, left
16 GB in its clone, and a CI run of it stopped with a full disk. On a clean
clone of 3981aa7 the clone grew to at most 2.4 GB, of which the faults
check's copies under build/signoff/pump3 took 2.3 GB. Its spec and faults
checks printed the same items and figures as the run before the change.

9 Stage layout
==============

``segpump stage --cfly-pf 10 --stack`` draws one stage with its drivers,
bypass switch, guard and shifter, and ``signoff/pump3.toml`` signs it off as
the cell ``stage``. doc/cells.rst, section 4, describes the drawing. The
figures of this section come from ``signoff run signoff/pump3.toml --only
drc,lvs,pex,lef,rebuilt``, from ``signoff sim`` of the ``plates`` and
``stage`` benches on this release, or from the runs that a figure names.

9.1 Stage bench
---------------

``benches/stage.sp`` runs one stage from VIN 1.8 V on ideal 20 MHz phases
with 1.8 ns of dead time at each edge, into 100 uA and 100 pF. VHIGH sits on
NOUT, as in code 01, and VLOW, VCAS and FLOOR are DC sources at the rail's
operating point for VHIGH 3.3 V at tt (0.34, 1.80 and 1.99 V). NOUT starts
at 3.1 V, and the window is 3 to 4 us. The specification gives the stage no
row, so the bench's figures gate nothing.

The table gives the output and the efficiency at five corners, on the
schematic from ``signoff sim signoff/pump3.toml stage --schematic`` and on
the extracted netlist from ``signoff sim signoff/pump3.toml stage``, both
run on this release. The sign-off run does not run this bench, since no
row reads it. The input counts VIN, both phases, EN, SEL, LOWV and the three
rail sources.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Output, schematic (V)
     - Output, extracted (V)
     - Efficiency, schematic (%)
     - Efficiency, extracted (%)
     - Input, schematic (uW)
     - Input, extracted (uW)
   * - tt
     - 3.3180
     - 3.3134
     - 85.05
     - 79.18
     - 390.12
     - 418.45
   * - ss_cold
     - 3.3477
     - 3.3426
     - 86.51
     - 80.36
     - 386.98
     - 415.96
   * - ss_hot
     - 3.3261
     - 3.3185
     - 84.18
     - 78.48
     - 395.11
     - 422.83
   * - ff_cold
     - 3.2908
     - 3.2885
     - 84.77
     - 78.82
     - 388.19
     - 417.22
   * - ff_hot
     - 3.2765
     - 3.2718
     - 78.76
     - 74.19
     - 416.03
     - 441.03

The hand figure of ``sizing.output_voltage(1, 1.8, 100e-6, 20e6, 20e-12)``
is 3.35 V, and the schematic at tt reads 32 mV below it. The extracted
stage reads 2.3 to 7.6 mV lower than its schematic. Its efficiency is 4.57
to 6.15 points lower, against the plan's 3 points, since its input grows by
25.0 to 29.0 uW. That input goes into wiring capacitance that swings with
the clock, and section 9.5 breaks it down. With three such stages the full
bench's long form would take 904.2 + 85.0 uW at tt and 993.5 + 75.0 uW at
ff_hot for the same output, about 66.7 % and 60.6 %. The second leaves 0.6
points over row 3's 60 %, before the clock generator, the decoder and the
top-level wiring are extracted. doc/design_review.rst holds this as P9, and
``signoff/pending`` as ``segpumpkit:review:P9``.

9.2 Plate parasitics
--------------------

The ``plates`` bench runs ``python3 -m segpumpkit.measure plates`` on the
extracted netlist of ``stage``. The table gives what it read for each pair
of plates. The flying capacitance counts the eight MIM devices of the
stacked units and the wiring capacitance between the two plates.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Plates
     - Flying (pF)
     - Top plate (fF)
     - Bottom plate, all (fF)
     - Bottom plate, substrate (fF)
     - alpha / alpha_all / beta
   * - A, PA
     - 10.4166
     - 52.82
     - 91.48
     - 62.62
     - 0.00601 / 0.00878 / 0.00507
   * - B, PB
     - 10.4164
     - 53.27
     - 90.96
     - 62.39
     - 0.00599 / 0.00873 / 0.00511

The rows ``stage_alpha``, ``stage_alpha_all`` and ``stage_beta`` hold them to
the plan's 0.01, 0.012 and 0.02, and all three are met. The stacked arrays
and the shorter plate nets took alpha from 0.00843 to 0.00601 and alpha_all
from 0.01031 to 0.00878 against the plain arrays of the release before. The
met5 sheet over each array takes the bottom plate over the top plate, and
the top plate's share fell from 0.00626 to 0.00511. On ``mim_stacked`` alone the command's inputs
give 56.1 fF of the bottom plate to the substrate, 0.0054 of the flying
capacitance (doc/cells.rst, section 2.1).

``make beta-drop`` checks beta against the output. It was not run again on
the stacked stage. In the release before, the copy without the capacitors
that beta counts read 11.84 mV above the extracted netlist, and sizing.py
gave 10.46 mV for that beta.

9.3 Area
--------

The stage measures 122.665 x 148.43 um, 18207 um2 from its GDS bounding box
(``stage.area_um2``, checked against the hand product of the box in
``tests/test_stage_layout.py``). The row ``stage_area`` holds it to the plan's
14000 um2 and is missed by 30 %. The table splits its height into bands
over the full width.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Band
     - Height (um)
     - Area (um2)
   * - Flying capacitors, two stacked arrays 53.63 um wide, 6 um apart
     - 56.68
     - 6953
   * - Plate tabs and drops to the first channel
     - 4.90
     - 601
   * - First channel, 9 tracks, with 1 um below
     - 11.00
     - 1349
   * - Row 1, latch switches and the guard's pMOS on VIN
     - 12.87
     - 1579
   * - Ring gap beside the deep n-well
     - 3.00
     - 368
   * - Row 2, the plate drivers' nMOS, the guard's and shifter's pMOS
     - 9.16
     - 1124
   * - Shared channel, 19 tracks, with 1 um on each side
     - 20.00
     - 2453
   * - Row 3, the plate drivers' pMOS, the shifter's cascodes and the
       bypass switch
     - 10.33
     - 1267
   * - Ring gap
     - 1.50
     - 184
   * - Row 4, the guard's and shifter's nMOS on the substrate
     - 7.99
     - 980
   * - Last channel, 12 tracks, with 1 um above
     - 11.00
     - 1349

The channels take 5152 um2 and the four rows with their gaps 5502 um2.

The plan's section 7 budget is recomputed below with three stages as drawn.
The parts not laid out keep the plan's figures.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Part
     - Plan (um2)
     - Now (um2)
     - Source
   * - Three stages with their flying capacitors, drivers, M2 to M4 with
       their guards and shifters
     - 42000
     - 54621
     - 3 x ``stage.area_um2``
   * - M1 with its shifter, a figure from before the guard
     - 720
     - 720
     - plan
   * - Clock generator and decoder
     - 1800
     - 1800
     - plan
   * - Total before top-level routing
     - 44520
     - 57141
     -

The plan leaves about 15 % of row 6's 60000 um2 for top-level routing and
for drawing that grows during sign-off, about 9000 um2. The forecast of
``pump3`` is therefore about 57100 um2 before its routing and about 66100
um2 with that margin, 10 % over row 6. A stage of at most 14000 um2 meets the plan's
50000 um2 as first drawn. Row 6 is judged on ``pump3`` when the block is
laid out, and stays in ``signoff/pending`` with this forecast.

9.4 Layout attempts
-------------------

The attempts below changed the stage's drawing, each read with ``signoff
extract`` and the ``plates`` command on the working tree. The drc and lvs
checks ran on the first drawing, on the pair of islands for each driver, on
the 1.5 um gaps and on the two rows, and passed each time. The other
attempts were read through extraction alone. The stage bench ran at tt with
``signoff sim`` on the one-row drawing before and after the driver islands,
and on the two rows.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Drawing
     - alpha
     - alpha_all
     - beta
     - Area (um2)
   * - One row, A, B, PA, PB, NIN, NOUT, VIN and VSS on 1.2 um tracks
     - 0.0081
     - 0.0115
     - 0.0068
     - 31215
   * - A, B, PA and PB on 0.4 um tracks
     - 0.0080
     - 0.0110
     - 0.0065
     - not read
   * - VIN and VSS alone on 1.2 um tracks
     - 0.0080
     - 0.0111
     - 0.0063
     - not read
   * - PA and PB on the top tracks
     - 0.0083
     - 0.0108
     - 0.0062
     - not read
   * - PA and PB 2 um clear of the other tracks
     - 0.0084
     - 0.0105
     - 0.0062
     - not read
   * - Capacitors 6 um apart instead of 2 um
     - 0.0085
     - 0.0105
     - 0.0062
     - not read
   * - One pair of islands for each plate driver
     - 0.0084
     - 0.0102
     - 0.0061
     - 31968
   * - Islands 1.5 um apart, 3 um beside the deep n-well
     - 0.0084
     - 0.0101
     - 0.0062
     - 30000
   * - Two rows, the shifter and bypass switch mirrored beneath (kept)
     - 0.0084
     - 0.0101
     - 0.0062
     - 23211

The islands of each driver raised the stage bench's efficiency at tt from
76.4 to 78.5 %, since the nets inside a driver no longer run the 60 um
between one island of all nMOS and one of all pMOS. Moving the plate tracks
lowered alpha_all by 0.001, and the second row cut the area by 23 %.

The attempts below drew the stage of this release toward the plan's
14000 um2, with the guard in it. L1, L3, L4 and L5 ran ``signoff run --only
drc,lvs,pex,lef`` on their own views, and L3 to L5 ``segpump check``, and
passed. L2 was drawn and measured only. alpha, alpha_all and beta come from the ``plates`` command on the extracted
netlist, and the efficiency from ``signoff sim`` of the stage bench at tt,
where the table gives them.

.. list-table::
   :header-rows: 1
   :widths: 8 44 12 12 12 12

   * - No.
     - Drawing
     - Area (um2)
     - alpha / alpha_all
     - beta
     - Stage bench at tt (%)
   * - L0
     - Two rows with the guard, plain arrays, the release before
     - 39809
     - 0.00843 / 0.01031
     - 0.00626
     - not run
   * - L1
     - Stacked arrays, the two rows as before
     - 35190
     - not read
     - not read
     - not run
   * - L2
     - Stacked arrays, islands packed first fit into rows of a floor
       width, rows in pairs back to back, each row with its own channel,
       the nets of several channels joined on met2 columns past the right
       end. Best of floor widths 113 to 230 um at 125 um, four rows.
     - 29215
     - not read
     - not read
     - not run
   * - L3
     - As L2, with the joining columns on met4 over the rows, each in the
       middle of its net's risers. Floor widths 113.5 to 230 um, best at
       118 um.
     - 19835
     - 0.00663 / 0.00922
     - 0.00561
     - 78.35
   * - L4
     - As L3, with one channel between each pair of facing rows, the
       facing row's nets on tracks of their own, and the ring gap between
       back-to-back rows set by their islands. Floor widths 113.5 to 160
       um, best at 118 um.
     - 18289
     - 0.00641 / 0.00911
     - 0.00561
     - 77.97
   * - L5
     - As L4, with the plate drivers' nMOS islands leading the second row
       and their pMOS islands the third, facing them across the shared
       channel, and the joining columns taking no part in the order of
       the tracks (kept). Floor widths 113.5 to 140 um, best at 125 um.
     - 18207
     - 0.00601 / 0.00878
     - 0.00511
     - 79.18

The schematic reads 85.05 % at tt. L4 lost 0.38 points against L3, since
the shared channel is longer for the nets that cross it. L5 won 1.21 points
back against L4, since the nets inside each driver now cross the shared
channel between its nMOS and pMOS islands. Floors of 113.5, 120, 128 and
140 um gave 18371, 18823, 18854 and 20996 um2 for L5. Tracks 0.3 um apart
instead of 0.4 um took L3 from 19835 to 19260 um2 and were not kept.

The stage stays 30 % over the plan's 14000 um2 after five attempts. The
channels now take a third of the cell and the flying capacitors another
third. Closing the gap needs the devices of a driver placed along the
nets that join them, rather than by polarity in islands, and channels
shared by both sides of every row. That is not a drawing parameter of this
library, and it is left for the next layout with this figure listed in
``signoff/pending`` as ``pump3:spec:stage_area``.

9.5 Where the extracted stage loses its power
----------------------------------------------

``make power`` runs the stage bench at tt in ngspice on the extracted stage
and on its schematic, reads each run's input with ``measure efficiency`` and
breaks the extracted run down with ``python3 -m segpumpkit.measure power``.
For each wiring capacitor the command takes the peak-to-peak swing of the
voltage across it in each clock period, and counts f C dV^2 with the mean of
dV^2 over the window, 3 to 4 us. A capacitor between two classes splits its
power in proportion to each net's own swing, so a capacitor from a switching
net to a quiet rail falls to the switching net. The MIM devices and the
wiring across the two plates of one are flying capacitance and count apart.
``tests/test_measure.py`` compares the command with a hand figure on a
two-net netlist.

In the run of this release the extracted stage takes 418.45 uW and the
schematic 390.12 uW, 28.33 uW more. The table gives the command's figure for
each class. The last column comes from seven further runs of the extracted
bench at tt, each on a copy of the netlist without the wiring capacitors
that touch one class's nets, made outside ``make power``. The rails of those
runs also count NIN and VHIGH.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Class
     - Capacitance (fF)
     - f C dV^2 (uW)
     - Share (%)
     - Input saved without its capacitors (uW)
   * - Bottom plates PA, PB
     - 179.26
     - 12.84
     - 25.7
     - 6.36
   * - Top plates A, B
     - 93.40
     - 9.34
     - 18.7
     - 2.67
   * - Nets inside the two plate drivers, 16
     - 213.70
     - 17.16
     - 34.3
     - 20.06
   * - Phase inputs P1, P2 and the charge-sharing gate SHARE, S_M
     - 96.78
     - 10.21
     - 20.4
     - -3.72, and 4.33 for P1 and P2 alone
   * - Rails VIN, VSS, NOUT, VLOW, VCAS, FLOOR
     - 1083.08
     - 0.01
     - 0.0
     - 12.94
   * - The rest, 36 nets
     - 749.62
     - 0.42
     - 0.8
     - not run
   * - All wiring
     - 1485.51
     - 49.99
     - 100
     - 29.17

Without any wiring capacitor the extracted netlist takes 389.28 uW, within
0.84 uW of the schematic, so the wiring accounts for the whole difference.
The command's sum, 49.99 uW, is 1.76 times the measured 28.33 uW. It counts
every swing as if a source at the swing's own level paid for it, while the
charge-sharing switch returns part of each plate swing and the bench's
ideal phase sources pay nothing for their load. Only the drivers' class
comes close to what removing its capacitors saves. The nets inside the
plate drivers are the largest part, 20.0 uW of the 28.3 uW. Removing the
rails' capacitors also removes those from the rails to the switching nets,
which is why the rails save 12.9 uW though they do not swing. The bottom
plates cost 6.4 uW and the top plates 2.7 uW. Without the capacitance on
SHARE and S_M the input rises by 3.7 uW. On the drawing of the release before,
the sharing switch then overlapped a conducting driver for 0.19 to 0.34 ns a
period, against 0.09 to 0.18 ns with it, which would explain the rise.

The drivers' nets are therefore where the next layout pays. L5 put each
driver's nMOS island over its pMOS island across the shared channel and won
1.21 points, but each net still runs a track of the shared channel, about
13 fF a net. The plan's 3 points need about 14 uW of the 28.3 uW back.

10 Bench forms
==============

10.1 Forms
----------

Sign-off runs each bench in the short form of section 10 of the plan, and
``make corners`` runs the long forms of benches/long/ through
``signoff/corners.toml``. The table gives each form and its simulated time
at one corner.

.. list-table::
   :header-rows: 1
   :widths: 12 58 15 15

   * - Bench
     - Short form, as sign-off runs it
     - Short (us)
     - Long (us)
   * - full
     - Code 11 from VHIGH 5.45 V with the stage outputs evenly spaced
       under it, 1.5 us, read over 1.0 to 1.5 us.
     - 1.5
     - 4.0
   * - fullstress
     - Code 11 from VHIGH 6.65 V, 0.5 us, for stress alone.
     - 0.5
     - none
   * - single
     - Code 01 from VHIGH 3.05 V, 1.5 us, read over 1.0 to 1.5 us.
     - 1.5
     - 4.0
   * - singlestress
     - Code 01 from VHIGH 3.55 V, 0.5 us, for stress alone.
     - 0.5
     - none
   * - startup
     - As the long form, from 0 V for 8 us (section 10.4).
     - 8.0
     - 8.0
   * - modes
     - One chain from code 11 settled at tt: 11 held 2 us, 10 and 01
       3.5 us each, 00 2.5 us, then 11 for the 2 us of the climb, with
       every wait for the load's discharge.
     - 13.5
     - 40.5
   * - step_11_01, step_11_00
     - Code 11 from its level settled at tt, held 2 us, then the step,
       followed for 0.3 us.
     - 2.3 each
     - in modes
   * - step_10_00
     - Code 10 from its level settled at tt, held 1.5 us, then the step,
       followed for 0.3 us.
     - 1.8
     - in modes
   * - release
     - Five runs from VHIGH about 0.2 V above the new node, through the
       guard's release and the switch's closing: into 10 and 00 after
       11, into 01 and 00 after 10 for 0.6 us each, and into 01 after 11
       for 0.8 us.
     - 3.2
     - in modes
   * - lowv
     - VHIGH ramped from 1.5 to 7 V with the clock stopped, one form only.
     - 44
     - 44

The stress benches start 0.2 V or more above the highest settled level of
section 10.2, 6.397 V in code 11 and 3.322 V in code 01 at ss_cold, so the
stress rows see a level that no corner settles at. The output run of full
and single starts 0.05 V under its row. A copy that cannot hold the
row cannot rise past it in 1.5 us, so rows 1 and 2 read low. The climb from
code 00 depends on the history of the stopped stages, so the modes chain
keeps every wait (section 10.4). A switch closes up to 1.6 us after its
step, at ss_cold into code 01, and VHIGH then needs about 1.5 us to settle
within the drift check, so codes 10 and 01 are held 3.5 us in the chain.

The first four release runs start from the node levels read at tt 0.2 us
before each release, in runs of each step with its whole wait from the same
presets (ngspice, outside the benches). Those runs used an earlier netlist
of the guards' release, with the guard's first sizes and before the keepers
and g5v0d10v5 gates of section 11.6. The fifth starts from the levels at
which VHIGH passed 3.77 V, 0.2 V above N1, in a run of step_11_01 extended
to 6 us at tt on this release's netlist, 0.54 us before M2's guard
released there. Presets taken 0.2 us before that release put VHIGH already
0.13 V under N1, and the guard then released within the first nanosecond,
since the run starts with its mirror settled where the whole step leaves
it recovering.

10.2 Settled levels
-------------------

The table gives the settled VHIGH of each code that the long modes bench
reads at five corners, from ``signoff sim signoff/corners.toml`` with KLU on
the netlist of section 12, the run that ``make corners`` makes (section
12.5). Code 01 is run 1's, held 5.5 us after the step from 11, and code 00
the least of the three steps into it. The tests of tests/test_benches.py
read the table.

.. list-table:: Settled VHIGH of the long forms
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Code 11 (V)
     - Code 10 (V)
     - Code 01 (V)
     - Code 00 (V)
   * - tt
     - 6.270
     - 4.795
     - 3.286
     - 1.759
   * - ss_cold
     - 6.358
     - 4.851
     - 3.303
     - 1.756
   * - ss_hot
     - 6.262
     - 4.780
     - 3.278
     - 1.746
   * - ff_cold
     - 6.209
     - 4.755
     - 3.267
     - 1.764
   * - ff_hot
     - 6.154
     - 4.708
     - 3.250
     - 1.761

10.3 Short forms against long forms
-----------------------------------

This comparison was made in the release before, on its netlist, and is
kept as it was. Section 10.6 compares the modes chain and the split benches
of this release with the long modes bench. Its modes rows compare the
modes bench of that release, without the step-down guards. In this release
run 1 of the short modes bench is run 1 of the long form, and the other
runs, the steps from presets and the release runs, were not compared with a
long form at any corner.

Each short form was compared once with its long form at tt and at the corner
where its figure is worst, against criteria set with the forms. An output
must read within 0.25 V of the long form and not above it, an efficiency
within 2.5 points and not above, a dead time within 0.05 ns, and a stress
within 0.1 V and not below. The long forms are those of ``make corners`` of
this release. The short full and single figures come from the sign-off run
of commit ca4f57a, and the short modes figures from ``signoff sim
signoff/pump3.toml modes --samples 0`` of the four-run deck of this release.
The table gives each comparison.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 14 16

   * - Figure
     - Corner
     - Long form
     - Short form
     - Short less long
     - Criterion
   * - full.vout_v
     - tt
     - 6.259
     - 6.078
     - -0.181
     - within
   * - full.vout_v
     - ff_hot
     - 6.115
     - 5.960
     - -0.154
     - within
   * - full.efficiency_pct
     - tt
     - 72.96
     - 71.20
     - -1.760
     - within
   * - full.efficiency_pct
     - ff_hot
     - 65.13
     - 64.57
     - -0.566
     - within
   * - full.dead_ns
     - tt
     - 1.874
     - 1.813
     - -0.061
     - outside
   * - full.dead_ns
     - ff_cold
     - 1.660
     - 1.656
     - -0.004
     - within
   * - full.vstress_v
     - tt
     - 4.704
     - 4.852
     - +0.148
     - outside
   * - full.vstress_v
     - ss_cold
     - 5.059
     - 5.168
     - +0.109
     - outside
   * - full.vstress_v
     - ff_hot
     - 4.638
     - 5.110
     - +0.472
     - outside
   * - full.vstress_lv_v
     - tt
     - 1.906
     - 1.880
     - -0.026
     - outside
   * - full.vstress_lv_v
     - ss_cold
     - 1.913
     - 1.911
     - -0.002
     - outside
   * - single.vout_v
     - tt
     - 3.302
     - 3.298
     - -0.004
     - within
   * - single.vout_v
     - ff_hot
     - 3.261
     - 3.256
     - -0.004
     - within
   * - single.vstress_v
     - tt
     - 3.053
     - 3.129
     - +0.076
     - within
   * - single.vstress_v
     - ss_cold
     - 3.155
     - 3.262
     - +0.107
     - outside
   * - single.vstress_lv_v
     - tt
     - 1.875
     - 1.880
     - +0.005
     - within
   * - single.vstress_lv_v
     - ss_cold
     - 1.906
     - 1.908
     - +0.002
     - within
   * - modes.vhigh_11_v
     - tt
     - 6.301
     - 6.301
     - +0.000
     - within
   * - modes.vhigh_11_v
     - ff_hot
     - 6.177
     - 6.177
     - +0.000
     - within
   * - modes.vhigh_10_v
     - tt
     - 4.817
     - 4.815
     - -0.002
     - within
   * - modes.vhigh_10_v
     - ff_hot
     - 4.726
     - 4.737
     - +0.011
     - outside
   * - modes.vhigh_00_v
     - tt
     - 1.7556
     - 1.7564
     - +0.001
     - outside
   * - modes.vhigh_00_v
     - ss_cold
     - 1.7522
     - 1.7527
     - +0.001
     - outside
   * - modes.vhigh_01_v, vhigh_up_v
     - all five
     - run 1
     - run 1
     - 0
     - within
   * - modes.drift_mv
     - tt
     - 4.31
     - 4.31
     - +0.00
     - within
   * - modes.drift_mv
     - ff_hot
     - -1.88
     - -10.05
     - -8.17
     - within
   * - modes.vstress_v
     - tt
     - 5.900
     - 5.900
     - +0.000
     - within
   * - modes.vstress_v
     - ff_hot
     - 6.021
     - 6.021
     - +0.000
     - within
   * - modes.vstress_lv_v
     - tt
     - 2.302
     - 2.302
     - +0.000
     - within
   * - modes.vstress_lv_v
     - ss_hot
     - 2.556
     - 2.556
     - +0.000
     - within
   * - modes step 11 to 10, vstress_v
     - ss_cold
     - 5.254
     - 5.253
     - -0.001
     - outside
   * - modes step 11 to 10, vstress_lv_v
     - ss_hot
     - 2.387
     - 2.373
     - -0.014
     - outside
   * - modes step 11 to 00, vstress_v
     - ss_cold
     - 5.275
     - 5.275
     - +0.000
     - within

Outputs and efficiencies read low, as they should. The short full form
reads 6.078 V and 71.20 % at tt against 6.259 V and 72.96 %, and 0.15 V
and 0.57 points low at ff_hot. Its 30 mismatch samples at tt read 6.076 to
6.079 V and 1.735 to 1.931 ns. Twelve comparisons fall outside the
criteria.

- The stress runs read 0.11 to 0.47 V above the long forms, past the 0.1 V
  of the criteria but on the safe side. Their preset of 6.65 V lies 0.47 V
  above the level at which ff_hot settles, as section 10 of the plan sets
  it for every corner alike.
- The full bench's least dead time reads 0.061 ns under the long form at
  tt, on the safe side. Twenty edges are read in each form, and the least
  of them moves by a few hundredths of a nanosecond from run to run.
- The full bench's 01v8 stress reads 0.026 V under the long form at tt and
  0.002 V under it at ss_cold. In both forms it comes from the first edges
  after the preset (0.027 us into the long run at tt, a stage 2 switch
  driver), so the two differ by their presets and not by settling. This
  is a miss of the criteria.
- The modes bench's code 10 level reads 0.011 V above the long form at
  ff_hot, and code 00 less than 0.001 V above at tt and ss_cold. Run 4
  starts from code 10 settled at tt, 0.08 V above ff_hot's level, and
  approaches it from above, where the long form approached from below.
  These are misses of the criteria, each far from its row.
- The step from 11 to 10 reads 0.001 V and 0.014 V under the long form's
  run 3 at ss_cold and ss_hot. The bench's maxima, which the rows judge,
  come from run 1 and equal the long form's at every corner.

10.4 Forms not kept
-------------------

The table lists the forms that were tried and not kept, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Form
     - Result
     - Run
   * - tmax 1 ns instead of 0.5 ns, full bench short form
     - 5 % less user time (100.8 s against 106.6 s). Output 1.4 mV higher,
       efficiency 0.38 points higher and the least dead time 0.042 ns
       longer, two rows read on the passing side.
     - Both forms at tt side by side with ngspice, netlist before the LOWV
       change of section 2
   * - Startup bench ending at 6 or 7 us instead of 8 us
     - At 7 us startup_us reads 0.05 us earlier at ss_cold, ss_hot and
       ff_cold, and the stress up to 0.014 V lower at every corner, since
       the worst device sits at the end of the run. At 6 us the stress
       reads up to 0.042 V lower and startup_us 0.1 to 0.2 us earlier.
     - The long startup runs of ``make corners`` cut at each end time
   * - Modes bench with the climb from code 00 taken from a code 01
       preset (01 for 1.5 us, 00 for 1 us, then 11)
     - The climb read 5.021 V at ss_cold against the long form's 4.948 V,
       across the 5.0 V row. With the stopped stages preset at VHIGH it
       read 5.310, 4.995 and 4.906 V at tt, ss_cold and ff_cold against
       5.291, 4.948 and 4.843 V. Run 1 of the long form stays in the
       short form instead.
     - Sign-off run of commit ca4f57a, and the climb run alone at three
       corners with ngspice
   * - Modes chain with code 10 held 4 us and code 01 held 2.5 us, 13 us
     - VHIGH had not settled in code 01 after a switch that closed 1.6 us
       after its step. The drift before the step from 01 to 00 read
       +23.33 mV at ss_cold and +21.72 mV at ss_hot, past the 20 mV row.
     - ``signoff sim signoff/pump3.toml modes --schematic`` at five
       corners, Sparse

10.5 Split benches against the release before
----------------------------------------------

The benches of section 10.1 replace the nine-run modes deck and the stress
runs inside full and single of the release before. Both forms ran on this
release's pump3 netlist, which the split leaves unchanged, at five corners
with ``signoff sim signoff/pump3.toml BENCH --schematic`` and Sparse, the
release before's decks from a copy of commit 6fac0ba. The fifth release run
was added after those runs, and its figures come from the CI run of section
8.3 with KLU. Each cell gives the release before's figure and this
release's, in the order of the header.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (before, after)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 11 to 10, vstress_v (old run 2, modes chain)
     - 5.001 / 5.001
     - 5.262 / 5.262
     - 4.674 / 4.674
     - 5.122 / 5.122
     - 4.788 / 4.788
   * - 11 to 01, vstress_v (old run 1, step_11_01)
     - 4.999 / 4.999
     - 5.269 / 5.269
     - 4.674 / 4.673
     - 5.121 / 5.122
     - 4.788 / 4.788
   * - 11 to 00, vstress_v (old run 3, step_11_00)
     - 4.930 / 4.930
     - 5.225 / 5.225
     - 4.609 / 4.609
     - 5.049 / 5.049
     - 4.788 / 4.788
   * - 10 to 00, vstress_v (old run 5, step_10_00)
     - 4.150 / 4.150
     - 4.269 / 4.269
     - 4.016 / 4.016
     - 4.160 / 4.160
     - 3.878 / 3.878
   * - releases, vstress_v (old runs 6 to 9, release)
     - 4.279 / 4.279
     - 4.412 / 4.412
     - 4.079 / 4.079
     - 4.361 / 4.361
     - 3.986 / 3.986
   * - into 01 after 11, vstress_v (in old run 1, release run 5)
     - none / 3.340
     - none / 3.461
     - none / 3.252
     - none / 3.386
     - none / 3.191
   * - into 01 after 11, vstress_lv_v (in old run 1, release run 5)
     - none / 1.880
     - none / 1.907
     - none / 1.890
     - none / 1.883
     - none / 1.887
   * - chain, vstress_lv_v (old run 1, modes)
     - 2.079 / 2.079
     - 2.094 / 2.095
     - 2.036 / 2.023
     - 2.062 / 2.058
     - 2.002 / 2.002
   * - 11 to 01, vstress_lv_v (old run 1, step_11_01), see below
     - 2.079 / 1.892
     - 2.094 / 1.906
     - 2.036 / 1.892
     - 2.062 / 1.889
     - 2.002 / 1.891
   * - 11 to 00, vstress_lv_v (old run 3, step_11_00)
     - 1.926 / 1.926
     - 1.988 / 1.988
     - 1.900 / 1.900
     - 1.933 / 1.933
     - 1.891 / 1.891
   * - 10 to 00, vstress_lv_v (old run 5, step_10_00)
     - 1.892 / 1.892
     - 1.907 / 1.907
     - 1.891 / 1.891
     - 1.893 / 1.893
     - 1.891 / 1.891
   * - releases, vstress_lv_v (old runs 6 to 9, release)
     - 1.883 / 1.883
     - 1.941 / 1.941
     - 1.888 / 1.888
     - 1.881 / 1.883
     - 1.886 / 1.886
   * - full stress run, vstress_v
     - 4.852 / 4.852
     - 5.161 / 5.161
     - 4.907 / 4.907
     - 5.018 / 5.018
     - 5.110 / 5.110
   * - full stress run, vstress_lv_v
     - 1.879 / 1.879
     - 1.878 / 1.878
     - 1.885 / 1.885
     - 1.889 / 1.889
     - 1.886 / 1.886
   * - single stress run, vstress_v
     - 3.129 / 3.129
     - 3.261 / 3.261
     - 3.035 / 3.035
     - 3.185 / 3.185
     - 2.974 / 2.974
   * - single stress run, vstress_lv_v
     - 1.867 / 1.867
     - 1.907 / 1.907
     - 1.888 / 1.888
     - 1.873 / 1.873
     - 1.886 / 1.886
   * - modes.vhigh_11_v
     - 6.308 / 6.308
     - 6.398 / 6.398
     - 6.323 / 6.323
     - 6.231 / 6.236
     - 6.185 / 6.194
   * - modes.vhigh_10_v
     - 4.815 / 4.820
     - 4.871 / 4.879
     - 4.820 / 4.819
     - 4.768 / 4.770
     - 4.735 / 4.729
   * - modes.vhigh_01_v
     - 3.300 / 3.301
     - 3.322 / 3.322
     - 3.301 / 3.302
     - 3.276 / 3.276
     - 3.262 / 3.265
   * - modes.vhigh_00_v
     - 1.760 / 1.760
     - 1.757 / 1.757
     - 1.745 / 1.740
     - 1.765 / 1.765
     - 1.762 / 1.762
   * - modes.vhigh_up_v
     - 5.250 / 5.250
     - 4.927 / 4.901
     - 5.411 / 5.350
     - 4.780 / 4.782
     - 5.237 / 5.238
   * - modes.drift_mv, largest magnitude
     - +0.43 / -3.62
     - +7.65 / +7.64
     - +1.82 / +1.82
     - -6.21 / -6.63
     - -10.30 / -10.30
   * - reverse_pc (pC), largest
     - 0.000 / 0.000
     - 0.309 / 0.000
     - 0.000 / 0.000
     - 0.000 / 0.000
     - 0.000 / 0.000

Every figure that the split moves into a bench of its own reads the same as
before within 0.003 V, since each new bench is the old run with the same
presets. The largest difference, 0.0028 V in the 01v8 figure of the release
into 10 at ff_cold, lies on an edge of a few tens of picoseconds, where a
time step placed a few picoseconds apart reads differently. The figures of
the chain differ where the chain differs.

- The chain's stress is set by its first step, 11 to 10, at every corner,
  as old run 2. The step 10 to 01 now lies inside the chain, so its own
  maximum (old run 4, 3.956 to 4.322 V) is no longer printed apart.
- Old run 1 took the steps 11 to 01, 01 to 00 and 00 to 11. Its largest
  01v8 figure came from the step 00 to 11 (P12), which the chain still
  takes, 2.002 to 2.095 V. The step_11_01 bench alone reads 1.889 to
  1.906 V.
- Codes 10, 01 and 00 are entered from other codes than before, and read
  up to 0.008 V higher (code 10 at ss_cold) and 0.006 V lower (code 10 at
  ff_hot, code 00 at ss_hot). The climb from code 00 reads 0.026 V lower at
  ss_cold and 0.061 V lower at ss_hot, from stopped stages that last ran in
  code 10 rather than in code 11. Both are minima, and a lower reading is
  on the safe side. ss_cold and ff_cold still miss the 5.0 V row.
- VIN took back 0.309 pC at ss_cold in old run 1, at M1's closing after the
  step from 01 to 00 that followed code 11. In the chain code 01 follows
  code 10, and no run takes charge back.

In the chain a switch still closes with VHIGH under its node's no-load
level (section 11.3). VHIGH then dips under the new code's settled level by
at most 0.091 V into code 10, 0.142 V into code 01 and 0.134 V into code 00,
each at ss_hot or ff_cold, against 0.149 V in the release before, from the
CI run of section 8.3.

Every bench that steps from code 11 starts from the one preset settled at
tt, and the drift before its step spreads from -10.30 mV at ff_hot to
+7.64 mV at ss_cold, where the plan asks for per-corner presets beyond a
few millivolts. Sign-off writes a deck's models, temperature and vdd but
gives it no parameter that names its corner, and one temperature serves two
corners, so a plain deck cannot pick a preset by corner. Presets per corner
are therefore not built. At each corner VHIGH
at the step reads at or above the long form's settled level of section
10.2, 6.308, 6.398, 6.323, 6.236 and 6.194 V against 6.301, 6.397, 6.317,
6.222 and 6.176 V, so the step is not taken below the settled level that
S5 of the design review guards against. Listed in ``signoff/pending`` as
``segpumpkit:project:corner_presets``.

The quarter-width copy of the fault switch_quarter_efficiency reads as
follows in the short full form of this release, Sparse, with the efficiency
measurement's refusal of a window over which VHIGH falls by more than 10 mV
(design review V1).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - vout_v (V)
     - 5.613
     - 5.641
     - 5.439
     - 5.724
     - 5.525
   * - Period average, first to last (mV)
     - +40.9
     - +51.2
     - -6.4
     - +66.9
     - +17.2
   * - efficiency_pct
     - 66.87
     - 68.16
     - 64.52
     - 67.98
     - 61.07

The copy rises through the window at four corners. At ss_hot it falls by
6.4 mV, under the 10 mV bound, so its 64.52 % is read, and row 3 does not
catch the fault at any corner. Row 1 catches it at ss_hot. A window that is
refused makes the post command exit non-zero, which voids every figure of
that run, and the spec check then reports the row as an error, not as a
failure. A probe of the full bench preset at 6.65 V, whose output falls
42.8 mV over the window, showed it with ``signoff run --only =spec
--items=efficiency``: efficiency/schematic stood as an error. The faults
check counts only a failing item as a catch, so a fault that only the
refusal met would not count as caught.

10.6 Chain and split benches against the long form
--------------------------------------------------

The chain holds code 11 for 2 us, where the long form holds it 2.5 us, and
codes 10 and 01 for 3.5 us, where the long form holds 10 for 4 us and 01
for 2.5 to 5.5 us. The table sets the chain and the split benches of the CI
run of section 8.3 beside the long modes bench of section 10.2, both with
KLU. Each cell gives the short form's figure and the long form's. Stress is
the largest over the chain, the step benches and the release runs, against
the largest over the long form's four runs.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (short, long)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Code 11 (V)
     - 6.308 / 6.301
     - 6.398 / 6.397
     - 6.323 / 6.317
     - 6.236 / 6.222
     - 6.194 / 6.176
   * - Code 10 (V)
     - 4.820 / 4.817
     - 4.879 / 4.877
     - 4.819 / 4.820
     - 4.770 / 4.765
     - 4.729 / 4.725
   * - Code 01 (V)
     - 3.301 / 3.300
     - 3.322 / 3.322
     - 3.302 / 3.301
     - 3.276 / 3.276
     - 3.265 / 3.262
   * - Code 00 (V)
     - 1.760 / 1.759
     - 1.757 / 1.756
     - 1.740 / 1.728
     - 1.765 / 1.764
     - 1.762 / 1.761
   * - Climb from 00 (V)
     - 5.250 / 5.250
     - 4.901 / 4.927
     - 5.350 / 5.411
     - 4.782 / 4.780
     - 5.238 / 5.237
   * - vstress_v, largest (V)
     - 5.001 / 5.000
     - 5.269 / 5.270
     - 4.674 / 4.677
     - 5.122 / 5.119
     - 4.788 / 4.742
   * - vstress_lv_v, largest (V)
     - 2.079 / 2.096
     - 2.095 / 2.094
     - 2.023 / 2.035
     - 2.058 / 2.063
     - 2.002 / 2.002
   * - reverse_pc, largest (pC)
     - 0.000 / 0.000
     - 0.000 / 1.922
     - 0.000 / 0.000
     - 0.000 / 0.000
     - 0.000 / 0.000

Against the criteria of section 10.3 the settled levels read 0 to 0.018 V
above the long form, an output past its criterion on the unsafe side at
every corner in code 11, at four corners in code 10, at three in code 01
and at five in code 00. Each starts from a preset settled at tt and
approaches from above at the corners that settle lower, and each stays
more than 0.17 V clear of its row. The climb reads up to 0.061 V lower, on
the safe side. Row 5's stress agrees within 0.046 V and reads 0.001 V and
0.003 V under the long form at ss_cold and ss_hot. The 01v8 stress, set by
the step from 00 to 11 (P12), reads 0.017, 0.012 and 0.005 V under the long
form at tt, ss_hot and ff_cold, since the long form's run 1 leaves code 00
after code 01 that followed code 11.

VIN takes back no charge in any short bench, where the long form's run 4,
11 to 00 with its whole wait, took back 1.922 pC at ss_cold at M1's closing.
The release run into 00 after 11 starts from presets of an earlier netlist
and reads 0 pC there. Both figures lie far under the 20 pC row, but the
short form reads on the unsafe side. These misses are listed with
``segpumpkit:project:short_forms``.

10.7 Long forms of this release
-------------------------------

The long forms ran again on this release's netlist at five corners with
KLU, ``signoff sim signoff/corners.toml modes startup full single``, the
run that ``make corners`` makes, on four cores beside the earlier two-core
CI run of section 8.4. The table gives the full bench (code 11 from VHIGH 4.5 V,
read over 3 to 4 us), single's output and the start-up. Section 10.2 gives
the modes bench's settled levels, and section 10.6 its other figures.

.. list-table::
   :header-rows: 1
   :widths: 10 9 9 9 9 9 9 9 9 9 9

   * - Corner
     - vout_v (V)
     - Efficiency (%)
     - dead_ns
     - ripple_mv
     - vstress_v (V)
     - vstress_lv_v (V)
     - single vout_v (V)
     - startup_us
     - vhigh_end_v (V)
     - startup vstress_v (V)
   * - tt
     - 6.258
     - 72.70
     - 1.845
     - 14.50
     - 4.703
     - 1.897
     - 3.302
     - 3.70
     - 6.298
     - 4.711
   * - ss_cold
     - 6.362
     - 75.49
     - 2.058
     - 13.87
     - 5.069
     - 1.912
     - 3.332
     - 4.40
     - 6.393
     - 5.071
   * - ss_hot
     - 6.271
     - 71.73
     - 2.172
     - 13.04
     - 4.582
     - 1.892
     - 3.300
     - 3.45
     - 6.317
     - 4.606
   * - ff_cold
     - 6.167
     - 71.63
     - 1.661
     - 16.77
     - 4.845
     - 1.901
     - 3.280
     - 4.20
     - 6.201
     - 4.850
   * - ff_hot
     - 6.111
     - 64.67
     - 1.831
     - 16.31
     - 4.635
     - 1.891
     - 3.260
     - 3.35
     - 6.160
     - 4.661

These agree with section 4, the release before's long forms, within 0.005 V
of output, 0.47 points of efficiency (lower at every corner) and 0.09 ns of
dead time (longer at ss_hot), and the
release before's short forms against them stand in section 10.3. The same
run took the 30 mismatch samples of the long full bench at tt, 6.256 to
6.260 V and 1.767 to 1.922 ns.

11 Step-down guards
===================

11.1 Circuit
------------

Each bypass switch has the step-down guard of section 3.2 of the plan,
``StepGuard`` in segpumpkit/guard.py. Its GO output drives the switch's
level shifter in place of the select. GO follows the select once VHIGH has
come within about 0.1 V of the switch's node, and a latch holds it until
the select falls. The table gives the devices of one guard. Every device
is a g5v0d10v5 device, so no guard device counts in the 01v8 rows.

.. list-table::
   :header-rows: 1
   :widths: 24 22 16 38

   * - Device
     - Kind
     - W / L (um)
     - Role
   * - XMR, XMU
     - pfet_g5v0d10v5
     - 0.42 / 20
     - Reference from VIN, and the matched pull-up of OUT, both always on
   * - XMRD
     - nfet_g5v0d10v5
     - 6.72 / 4
     - Reference diode
   * - XMK, XMKC
     - nfet_g5v0d10v5
     - 0.42 / 4, 20 / 0.5
     - Sink of the matched diode, a sixteenth of the reference, under a
       cascode on VCAS
   * - XMD, XMC
     - pfet_g5v0d10v5
     - 2 / 1
     - Matched diode below the node, and the comparing pMOS with its
       source on VHIGH
   * - XMDW1, XMDW2
     - pfet_g5v0d10v5
     - 0.42 / 0.5
     - The diode's n-well on the higher of the node and the diode's gate
   * - XMF
     - nfet_g5v0d10v5
     - 0.42 / 4
     - Floor of the diode's gate from VHIGH, gated by FLOOR, so that the
       comparing pMOS sees at most about 3 V when VHIGH is far above the
       node
   * - XMCP, XMCN
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 1 / 0.5, 20 / 0.5
     - Cascodes on VLOW and VCAS, as in a shifter's branch
   * - XMMI, XMMO
     - nfet_g5v0d10v5
     - 5 / 0.5, 15 / 0.5
     - Mirror from the branch to OUT, three times up
   * - XMB
     - nfet_g5v0d10v5
     - 2.52 / 4
     - Bleed of the mirror gate, 3/8 of the reference
   * - XML
     - nfet_g5v0d10v5
     - 13.44 / 4
     - Limit of the branch, twice the reference
   * - XME, XMZ
     - nfet_g5v0d10v5
     - 4 / 0.5, 0.42 / 0.5
     - Foot of the branch on SEL, and OUT held low while SEL is low
   * - Logic
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 1 / 0.5, 2 / 0.5
     - Inverters and the NAND latch on VIN

The guard trips where the comparing pMOS's current reaches the pull-up's
current through the mirror plus the bleed, about 0.71 of the reference
current. At VHIGH equal to the node it carries the diode's sixteenth of the
reference, so the release lies about ln(11) subthreshold slopes above the
node. The limit caps the current that a held guard draws from VHIGH at twice
the reference. The bleed pulls the mirror gate down once the branch current
falls, which the subthreshold mirror alone did too slowly.

11.2 Release level and draw
---------------------------

The guard bench (benches/guard.sh) sweeps one guard with the VLOW rail in DC,
its select high and its node at the no-load level of VIN, N1, N2 and N3 at
tt in turn. The table gives the release, the VHIGH above the node at which
OUT crosses VIN/2, from ``signoff sim signoff/pump3.toml guard`` of this
release. The project row guard_release holds it between 0 and 200 mV.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Node 1.8 V (mV)
     - Node 3.57 V (mV)
     - Node 5.04 V (mV)
     - Node 6.3 V (mV)
   * - tt
     - 95.5
     - 89.5
     - 86.1
     - 83.9
   * - ss_cold
     - 92.6
     - 135.6
     - 83.4
     - 80.8
   * - ss_hot
     - 132.0
     - 126.0
     - 122.0
     - 120.0
   * - ff_cold
     - 65.6
     - 60.0
     - 56.9
     - 54.6
   * - ff_hot
     - 103.0
     - 97.2
     - 93.9
     - 92.2

At tt the hand figure of section 11.1, ln(11.3) slopes of about 36 mV,
gives 87 mV. The release at N1 and ss_cold is the highest because VCAS
equals VIN there, and the branch under its cascode carries little more than
the trip current.

A released guard draws 2.9 to 15.5 nA from VHIGH, 50 mV under its node,
held by the project row guard_draw at 500 nA. A guard whose select is low
draws 0.06 to 32 nA from VHIGH at 6.65 V, most of it the diode's sink fed
through the floor, in DC operating points of the guard and rail alone at
five corners with the node at 1.8, 3.57 and 5.04 V (ngspice, outside the
benches). While it holds, with VHIGH 0.5 V above its node, a guard draws
0.18 to 0.64 uA, the limit of section 11.1. That is more than the release's
target of 0.5 uA at tt (0.48 to 0.52 uA) and at both fast corners (0.55 to
0.64 uA). It lasts only while VHIGH falls to the new node, and it speeds
that fall by under 1 %.

11.5 VCAS between the selectors
-------------------------------

VCAS is the higher of VIN and the stack tap GN, chosen by two pMOS. While GN
lies within a threshold of VIN both are off, and VCAS floats. On a 1 V/us
fall of VHIGH through that range at tt, the gate coupling of a guard's
cascodes dragged VCAS from 1.99 to 1.17 V, and the guard's branch could no
longer carry its trip current, in a transient of one guard and the rail
alone with ngspice. VCAS now carries an nfet_g5v0d10v5 MOS capacitor of
8 x 8 um, about 0.2 pF, which keeps that coupling to a few millivolts. VCAS
then stays where the selector last left it while VHIGH falls through the
range, at or above VIN. The capacitor does not mend the DC case of the
design review, in which leakage alone takes VCAS 0.10 to 0.50 V under VIN
at ss -40 C after a long stay with VHIGH between 3.8 and 5.0 V. No run of
that length was made, and the case stays listed.

11.6 Gates kicked past a rail
-----------------------------

Three sets of 1.8 V gates had their inner nodes kicked past a rail by a
select or bit edge, each past the 1.95 V row. The table gives each fix with
its runs.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Gate
     - Before
     - After
   * - Plate driver NAND and NOR (P8)
     - A bench of one stage's drivers on ideal 20 MHz phases, with EN
       falling at nine points of the period: 1.988 to 2.002 V over five
       corners on the NAND's upper nMOS, and 1.988 to 1.994 V on the NOR's
       lower pMOS.
     - While the stage is off, a 1.5 um pMOS keeper in series with a 1.5 um
       nMOS follower holds the NAND's middle node a threshold below VIN, and
       a 1 um nMOS holds the NOR's at VSS. The same bench reads 1.856 to
       1.882 V, the level it reads with no EN step at all. Plate edges and
       driver power are unchanged to four digits at tt.
   * - Decoder NAND and NOR gates
     - Both bits fall at once at the step from 11 to 00, and the NAND of
       code 11 read 1.970 V at tt and 2.018 V at ss_cold (the step alone,
       run 3 of the modes bench for 0.8 us, with ngspice).
     - The decoder's NAND and NOR gates are g5v0d10v5 devices of 1 / 0.5
       and 2 / 0.5 um. The same runs read 1.901 and 1.913 V, in a shifter's
       input inverter. The gap between the old select falling and the new
       one rising is 15.1 to 17.2 ns at tt over the six steps of
       tests/test_circuits.py, against 10.1 to 15.2 ns before.
   * - Guard latch and OUT
     - With 01v8 gates, the guard's NAND read 2.148 V at ss_cold and its
       OUT reset 2.016 V, on the step from 11 to 00.
     - The guard's logic is g5v0d10v5 devices, so it no longer counts in
       the 01v8 rows.

11.7 Guard attempts
-------------------

The table gives the guard's forms that were tried and not kept. Each was run
as one guard with the VLOW rail at five corners with ngspice, in DC sweeps
with the node at 1.8, 3.3 or 3.57 V and in ramps of VHIGH falling at 1 V/us
through the node, outside the benches. The release on a ramp is VHIGH at
GO's rise, less the node.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Id
     - Form
     - Result
   * - G1
     - No limit and no bleed, mirror 10 / 40 um, the diode's sink a
       thirty-second of the reference.
     - DC release 0.05 to 0.17 V above the node. On a ramp at tt OUT had
       not risen 0.5 V under the node, since the subthreshold mirror's gate
       discharged only through itself and the cascodes' coupling dragged
       VCAS to 1.17 V (section 11.5).
   * - G2
     - The pMOS cascode 0.42 / 20 um as the branch's limit.
     - The held current stayed at 1.3 to 5.4 uA, but in the pump the
       cascode took 5.41 V from drain to source at the step from 11 to 01
       at tt, the drop that the comparing pMOS would otherwise share.
   * - G3
     - No limit and no bleed, pMOS cascode 1 / 0.5 um, mirror 10 / 40 um.
     - A held guard drew 99 to 199 uA with VHIGH 2.9 V over its node, as
       much as the load.
   * - G4
     - The limit between the nMOS cascode and the mirror, gated by the
       reference.
     - Never held, since its source sits on the mirror's gate and it
       passed under 0.15 uA.
   * - G5
     - As kept, but mirror 2.5 / 5 um.
     - Release 0.67 V above N1 at ss_cold, where the branch under VCAS at
       VIN could not carry the trip current.

The kept form releases 0.18 to 0.41 V under the node on the ramp at the
five corners with the node at 3.57 V, and 0.10 to 0.29 V under it with the
node at 1.8 V. A held guard's mirror gate rides up on the limit, and the
bleed takes 0.1 to 0.3 us to bring it back down. A switch therefore closes
with VHIGH somewhat under its node's no-load level, and VIN takes no charge
back (section 11.4).

11.3 A step down at 100 uA and at no load
-----------------------------------------

At a step to fewer stages the old switch opens and the stages above the new
code stop. Every switch then stays open while the 100 uA load discharges the
100 pF at about 1 V/us, and the new switch closes once its guard has
released. The table gives run 1 of the modes bench, which keeps both waits,
from the spec check of ``signoff run signoff/pump3.toml`` on commit 5ad6f5b
of this release. A step's time runs from the bit edge to the rise of GO at
the new switch's shifter. Close is VHIGH at that rise.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 11 to 01 (us)
     - Close (V)
     - Settled 01 (V)
     - 01 to 00 (us)
     - Close (V)
     - Settled 00 (V)
   * - tt
     - 2.99
     - 3.234
     - 3.300
     - 1.80
     - 1.630
     - 1.760
   * - ss_cold
     - 3.11
     - 3.196
     - 3.321
     - 1.44
     - 1.846
     - 1.757
   * - ss_hot
     - 3.12
     - 3.152
     - 3.301
     - 1.98
     - 1.608
     - 1.745
   * - ff_cold
     - 2.82
     - 3.300
     - 3.277
     - 1.57
     - 1.627
     - 1.765
   * - ff_hot
     - 2.84
     - 3.253
     - 3.263
     - 1.82
     - 1.650
     - 1.762

The switch closes with VHIGH 0.1 to 0.4 V under its node's no-load level,
since the held mirror takes that long to recover (section 11.7). VHIGH
therefore dips under the new code's settled level by up to 0.149 V in code
01 (ss_hot) and 0.138 V in code 00 (ss_hot) before it settles, where the
plan has it stay above. VIN takes back no charge at these closings. The
same holds for the release runs 6 to 9, in which the switch closes 0.38 to
0.47 us after a start 0.2 V above the node at tt.

At no load only the rail and the held guard discharge VHIGH. The rail
draws 4.08 uA at VHIGH 6.2 V (section 5), and the guard at most 0.64 uA,
about 47 mV/us on the 100 pF by hand, so a step from 11 to 01 would take
about 60 us, with every device inside its normal stress meanwhile. No run
at no load was made.

11.4 Modes bench at five corners
--------------------------------

This section keeps the nine-run modes bench of the guards' release, which
the chain and the split benches of section 10.5 replace. The table gives
vstress_v and vstress_lv_v of each run of the modes bench
at tt, ss_cold, ss_hot, ff_cold and ff_hot, with the worst device over the
five corners, from the spec check of ``signoff run signoff/pump3.toml`` on
commit 5ad6f5b. Runs 2 to 5 take the steps from their old code, and runs 6
to 9 the release into their new code.

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 36

   * - Run
     - vstress_v (V)
     - vstress_lv_v (V)
     - Worst devices
   * - 1, 11 to 01 to 00 to 11
     - 4.999 / 5.270 / 4.673 / 5.122 / 4.788
     - 2.079 / 2.094 / 2.035 / 2.062 / 2.002
     - M2's shifter pMOS cascode (gs) at the step to 01, ss_cold. A plate
       driver's final pMOS (gd) of a stage enabled at the step from 00 to
       11 (P12)
   * - 2, 11 to 10
     - 5.001 / 5.262 / 4.674 / 5.122 / 4.788
     - 1.892 / 1.907 / 1.892 / 1.891 / 1.891
     - M3's shifter pMOS cascode, ss_cold. A clock delay inverter
   * - 3, 11 to 00
     - 4.930 / 5.224 / 4.608 / 5.050 / 4.788
     - 1.926 / 1.988 / 1.900 / 1.933 / 1.891
     - The VLOW follower nMOS, ss_cold. The decoder's output inverter of
       EN1 (gs) at the step (P13)
   * - 4, 10 to 01
     - 4.234 / 4.321 / 4.105 / 4.245 / 3.956
     - 1.892 / 1.907 / 1.890 / 1.887 / 1.891
     - M2's shifter pMOS cascode, ss_cold. A clock delay inverter
   * - 5, 10 to 00
     - 4.150 / 4.268 / 4.016 / 4.161 / 3.878
     - 1.892 / 1.907 / 1.891 / 1.893 / 1.891
     - The VLOW follower nMOS, ss_cold. A clock delay inverter
   * - 6, into 10
     - 4.279 / 4.412 / 4.079 / 4.361 / 3.986
     - 1.883 / 1.906 / 1.885 / 1.883 / 1.886
     - M3's shifter pMOS cascode, ss_cold. A clock delay inverter
   * - 7, into 00 after 11
     - 2.013 / 2.001 / 2.057 / 2.012 / 2.097
     - 1.871 / 1.894 / 1.885 / 1.866 / 1.886
     - M4's shifter latch pMOS, ff_hot. A clock delay inverter
   * - 8, into 01 after 10
     - 3.340 / 3.454 / 3.261 / 3.387 / 3.188
     - 1.873 / 1.904 / 1.888 / 1.877 / 1.886
     - M3's guard pMOS cascode, ss_cold. A clock delay inverter
   * - 9, into 00 after 10
     - 2.008 / 2.000 / 2.012 / 2.008 / 2.022
     - 1.871 / 1.941 / 1.885 / 1.866 / 1.886
     - M3's shifter latch pMOS, ff_hot. M1's shifter input inverter,
       ss_cold

Row 5 holds at every step, 5.270 V at most, where the plan's revision
expected it once VHIGH no longer lands on N1 (P5). The 01v8 row misses in
run 1 at every corner, 2.002 to 2.094 V, and in run 3 at ss_cold, 1.988 V.

The next table gives the other figures of the bench at the same corners.
reverse_pc and reverse_ma are the largest over all nine runs, and drift the
largest of the six steps down by magnitude.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - vhigh_11_v (V), least
     - 6.308
     - 6.397
     - 6.322
     - 6.233
     - 6.186
   * - vhigh_10_v (V)
     - 4.815
     - 4.870
     - 4.820
     - 4.770
     - 4.736
   * - vhigh_01_v (V)
     - 3.300
     - 3.321
     - 3.301
     - 3.277
     - 3.263
   * - vhigh_00_v (V)
     - 1.760
     - 1.757
     - 1.745
     - 1.765
     - 1.762
   * - vhigh_up_v (V)
     - 5.250
     - 4.919
     - 5.407
     - 4.787
     - 5.241
   * - drift_mv
     - 0.42
     - 7.51
     - 1.70
     - -6.05
     - -10.15
   * - reverse_pc (pC)
     - 0
     - 0.378
     - 0
     - 0
     - 0
   * - reverse_ma (mA)
     - 0
     - 0.0154
     - 0
     - 0
     - 0

VIN takes back 0.378 pC at most, in run 1 at ss_cold, where M1's guard
released with VHIGH 46 mV above VIN. The project rows hold 20 pC and 1 mA.
The climb from code 00 misses the 5.0 V row at ss_cold and ff_cold, as in
the release before (section 7).

12 Stage circuit before its layout
==================================

This release mends three faults of the stage's circuit that the review of
the fourth revision and the project's own runs left open: a disabled
stage's top plates at power-up (V5 of doc/design_review.rst), the plate
drivers' loss at ff_hot (V3) and the kick of a stage enabled in a dead time
(P12). Every figure of this section comes from runs on the schematic. The
attempts ran the stage bench (``benches/stage.sp``, read over 2 to 2.5 us
of a 2.5 us run) or short decks at the corners named, with the kit's models
included by section as ``make breakdown`` writes them. The kept netlist ran
the benches of section 12.5 at five corners.

12.1 Start-up in codes 10, 01 and 00
------------------------------------

At t = 0 the start-up benches' ideal 100 uA sink draws VHIGH to -0.71 V
through the junctions of the unpowered block, so the operating point
leaves every node under VSS, with A and B of each stage near -0.54 V at
tt. While VIN ramps, a driver's plate follows VIN to about 0.4 V before
the driver holds it, and its top plate rises and falls back with it. A
running stage then recharges A and B from its input node. A disabled stage
holds its plates at VSS and has no path that lifts A or B, so they stay
near -0.54 V while its input node climbs. In a start-up into code 10 at tt
(direct run on the release before's netlist), stage 3's A sat at -0.537 V
from 0.5 us on while N2 climbed to 4.89 V, and its MN1 read 5.423 V from
gate to source. At ss -40 C the same run read 5.687 V, past row 5.

Each stage now has two clamps, an nfet_g5v0d10v5 of 1 / 0.5 um from NIN to
A and one to B, each with its gate and drain on NIN and its body on the
stage's p-well. A clamp conducts only while its plate is more than a
threshold under NIN. In a running stage A and B never fall more than a few
tens of millivolts under NIN, so both clamps stay off. In a disabled stage
they hold A and B about a threshold under the input node while it climbs.
The test of tests/test_circuits.py takes one disabled stage, ramps VIN in
100 ns and its input node to 4.9 V in 3 us, and holds A and B above
-0.3 V and within 4.5 V of the input node at tt and ss -40 C. The release
before's stage fails it, its plates 4.90 V under the input node.

The benches startup10, startup01 and startup00 start from 0 V as the
startup bench does, straight into their code, and run 6, 4 and 2 us. The
table gives the sign-off run of the kept netlist (``signoff run --only
spec``, section 12.5) for codes 10 and 01. vhigh_end_v is VHIGH over the
last microsecond.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - startup10 vstress_v (V)
     - startup10 vstress_lv_v (V)
     - startup10 vhigh_end_v (V)
     - startup01 vstress_v (V)
     - startup01 vstress_lv_v (V)
     - startup01 vhigh_end_v (V)
   * - tt
     - 3.954
     - 1.904
     - 4.769
     - 3.417
     - 1.898
     - 3.281
   * - ss_cold
     - 4.155
     - 1.930
     - 4.799
     - 3.439
     - 1.932
     - 3.303
   * - ss_hot
     - 3.790
     - 1.898
     - 4.752
     - 3.314
     - 1.898
     - 3.266
   * - ff_cold
     - 3.983
     - 1.912
     - 4.717
     - 3.463
     - 1.912
     - 3.264
   * - ff_hot
     - 3.646
     - 1.901
     - 4.685
     - 3.360
     - 1.902
     - 3.241

In startup10 the worst device is stage 1's shifter pMOS at every corner,
from gate to source, and in startup01 the bypass switch pMOS of stage 3
(stage 2 at ff_cold), from drain to source. The worst 01v8 device of both
is a delay device of the clock generator. Stage 3's MN1 and MN2 in
startup10 read 1.697 to 1.844 V at most, against the 5.42 V at tt and 5.69
V at ss -40 C of the review's case, and its A and B end 0.59 to 0.90 V
under N2 (4.697 to 4.809 V). They still start at -0.26 to -0.74 V, the
operating point that the bench's sink leaves. In code 01 stage 3's input
node N2 never rises, so its A and B keep that level, -0.52 V at tt, with
N2 within 0.2 V of VSS. startup00 reads 2.140 to 2.551 V, M1's switch at
the end of the VIN ramp, and 1.898 to 1.932 V on 01v8 devices, with
VHIGH at 1.748 to 1.766 V.

12.2 Plate drivers' loss at ff_hot
----------------------------------

``make leakage`` (``benches/leakage.sp``) holds stage 2 of code 11 on
sources with the clock stopped, in phase 1, phase 2 and the dead time, and
prints the stage's VIN draw and the current of every thin pMOS. On the
release before's netlist one stage drew 12.65, 12.90 and 6.61 uW at ff_hot
in the three states, against 0.91 uW in each at tt. Weighted by the time a
period spends in each state, leakage is 11.4 uW a stage of the 25.9 uW that
ff_hot added to each stage's driver supply, 34.3 uW of the 77.6 uW over
three stages. The other 43.3 uW is switching. The table gives the leakage
of the largest pMOS in phase 1 at ff_hot. The nMOS are not listed, since a
pfet_01v8 of 0.15 um leaks about 94 nA/um at ff 125 C against 0.39 nA/um
for an nfet_01v8 (a DC operating point of one 5 um device at 1.8 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - pMOS of stage 2, phase 1, ff_hot
     - Release before (nA)
     - D1, L = 0.18 um (nA)
     - Kept (nA)
   * - Pull-up of B, off (XMPDB)
     - 2314.4
     - 29.9
     - 18.5
   * - Pull-up buffer of A, off (XMPDAU2)
     - 1277.8
     - 18.5
     - 14.4
   * - Pull-down buffer of A, off (XMPDAD1)
     - 779.6
     - 14.4
     - 7.2
   * - Pull-up buffer of B (XMPDBU1)
     - 389.8
     - 7.2
     - 0.8
   * - Stage's VIN draw (uW)
     - 12.65
     - 1.28
     - 1.22

The switching part came from the latch in the dead time. In the stage bench
at ff_hot the latch switches carried 57 to 59 uA each on average against 50
to 52 uA at tt, for the same 100 uA out. While the bottom plates share
their charge, A rises to about NIN + 0.95 V and B falls to about NIN +
0.51 V, so MP1 sees 0.96 V from source to gate and passes charge from NOUT
back onto A, and MN2 sees 0.95 V and passes charge from B into NIN. At
ff_hot both thresholds of the thick devices are low enough for that, and
both keep conducting until the pull-up has lifted its plate. The charge
comes back through the drivers, which is why it showed as their loss. A
shorter dead time and a faster sharing both shorten it.

The attempts below ran the stage bench at tt and ff_hot. Each cell gives
the stage's input power in uW. D1 and the rows after it include the clamps
of section 12.1, which changed the input by under 0.05 uW.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - No.
     - Change
     - tt (uW)
     - ff_hot (uW)
   * - D0
     - Release before
     - 390.07
     - 416.27
   * - D1
     - Every thin pMOS of the stage at L = 0.18 um, widths kept
     - 391.65
     - 405.88
   * - D2
     - D1 with every thin pMOS 1.25 times wider
     - 395.28
     - 409.57
   * - D3
     - D1 with the final pull-up 30 um wide
     - 393.20
     - 407.55
   * - D4
     - D1 without charge sharing
     - 398.39
     - 401.07
   * - D5
     - D1 with the sharing switch at 2.5, 10 and 20 um
     - 391.88, 390.60, 390.56
     - 407.58, 403.58, 402.49
   * - D6
     - D1, sharing switch 10 um, its NOR doubled to 1 / 4 um
     - 395.94
     - 408.41
   * - D7
     - D1, sharing switch 20 um, enable latch of section 12.3, dead time
       1.8 ns (the bench's own) and 1.3 and 0.8 ns
     - 391.15, 390.70, 390.26
     - 402.68, 399.33, 396.10
   * - D8
     - D7 at 1.8 ns with the sharing switch at 40 um
     - 396.32
     - 410.24
   * - D9
     - D7 at 1.8 ns with the final pull-up and pull-down 30 / 15, 18 / 9
       and 12 / 6 um, taper kept
     - 395.35, 386.75, 382.59
     - 407.36, 397.74, 392.83
   * - D10
     - D9 at 12 / 6 um with the sharing switch at 10 um (kept)
     - 381.45
     - 392.68

D1 removed the leakage and slowed the pull-ups, which cost 1.6 uW at tt. A
wider pMOS (D2, D3) gave the drive back but cost more gate charge than it
saved. Without sharing (D4) ff_hot gained 4.8 uW but tt lost 6.7 uW. A
larger sharing switch shortens the shared interval up to about 20 um, and
at 40 um its slower gate lost it again (D8), as did a stronger sharing gate
that turned the switch on while a driver still conducted (D6). Halving the
final devices (D9, D10) saved about 9 to 10 uW a stage at every corner for
10 to 14 mV of stage output, and it halved the charge that a pull-up
injects into its plate when it turns off. With the sharing switch at 20 um
that charge had lifted a plate to 2.00 V at ss -40 C in the first cycles
of the startup bench, past the 1.95 V row, and at 10 um with the halved
driver the first 0.4 us of that bench read 1.920 V at most.

The dead time of D7 is set by the clock generator. With the pMOS of its
long delay stage at 0.75, 0.55, 0.45 and 0.35 um, the first 0.4 us of the
full bench read 1.680, 1.340, 1.168 and 0.968 ns at ff -40 C, 1.916, 1.521,
1.321 and 1.136 ns at tt, and 2.144, 1.717, 1.491 and 1.280 ns at ss 125 C.
0.55 um keeps 0.34 ns over row 4 at its fastest corner and is kept. The
pMOS at 0.18 um of its other stages had lengthened the tt dead time from
1.845 to 1.924 ns.

``make breakdown`` gives the block at tt and ff_hot before and after. The
first kept set (D1, the sharing switch at 20 um, the latch and the clock at
0.55 um) is the middle column of each corner, the kept design with D10 the
last.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Source (uW)
     - tt, before
     - tt, first set
     - tt, kept
     - ff_hot, before
     - ff_hot, first set
     - ff_hot, kept
   * - Charge path into stage 1 and M1
     - 200.78
     - 200.94
     - 202.99
     - 202.37
     - 202.70
     - 204.15
   * - Stage 1 plate drivers and logic
     - 231.51
     - 232.64
     - 224.43
     - 257.77
     - 243.18
     - 233.31
   * - Stage 2 plate drivers and logic
     - 228.92
     - 229.96
     - 222.09
     - 254.86
     - 240.12
     - 230.86
   * - Stage 3 plate drivers and logic
     - 225.61
     - 226.59
     - 218.82
     - 251.03
     - 236.16
     - 227.35
   * - Clock generator
     - 21.30
     - 21.02
     - 19.26
     - 32.93
     - 24.34
     - 22.42
   * - Decoder, rail and M1's shifter
     - 0.00
     - 0.00
     - 0.00
     - 2.22
     - 0.09
     - 0.09
   * - Total
     - 908.15
     - 911.18
     - 887.61
     - 1001.22
     - 946.62
     - 918.21
   * - Efficiency (%)
     - 72.77
     - 72.52
     - 74.56
     - 64.59
     - 68.38
     - 70.47

The plate drivers' excess at ff_hot over tt falls from 77.6 uW to 30.3 uW
in the first set and to 26.2 uW in the kept design, so 51.4 uW of it is
removed, 33.3 uW of leakage and 18.1 uW of switching. The kept drivers
also draw 20.7 uW less at tt. The clock generator's excess falls from 11.6
to 3.2 uW. The output reads 6.213 V at tt and 6.077 V at ff_hot over 3 to
4 us, 44 and 36 mV under the release before, from the halved drivers.
``make breakdown`` and ``make leakage`` ran on netlists of this release
before the kept latch of section 12.3, E4, which adds two devices a stage
on SHARE, and neither study was run on it again. Its long full bench reads 887.55 uW
at tt and 920.97 uW at ff_hot (section 12.5).

12.3 Enable and disable at a phase edge (P12)
---------------------------------------------

At the step from code 00 to 11 of the modes chain the bit edge fell 0.4 ns
after phase 2 did, so stages 1 and 2 were enabled inside a dead time with
both plates at VSS. Enabling released both pull-downs at once, the sharing
switch joined the two plates, and nothing drove them. The pull-downs'
channel and overlap charge took both plates, their top plates and the
stage's wells down together by 0.208 V at tt (direct run of the modes bench
on the release before's netlist, 11.5008 to 11.5010 us), since the group
has little capacitance to any fixed node, and the final pull-up of stage 2
then read 2.079 V from gate to drain. In a running stage the same release
is met by the other plate's pull-up turning off, which lifts it, and the
sharing evens the two.

The enable now passes a latch in each stage. Its input inverter passes an
enable only while a phase is high and, in the kept design, a disable only
in a dead time (below). An output inverter drives the drivers' enable, a
weak inverter holds the stored node between its windows, and the drivers'
pull-down gates take the disable through one further inverter, so that the
pull-down of the plate that rises lets go no sooner than its pull-up takes
over. A stage bench with EN rising 0.4 ns into a dead time (a direct deck,
plates and top plates as in the chain) gave the lowest plate voltage below.
E1 and E2 passed the disable in a phase as well.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Stage
     - tt (V)
     - ss -40 C (V)
   * - Release before
     - -0.153
     - -0.177
   * - E1, the latch, its disable from its own storage node
     - -0.095
     - -0.080
   * - E2, the latch with the late disable (kept)
     - -0.004
     - -0.004

In E1 the latch let the enable through as phase 1 rose, and the pull-down
of the rising plate let go one inverter before its pull-up took over. The
test of tests/test_circuits.py runs E2's case at tt and ss -40 C and holds
both plates above -0.05 V. It fails on the release before's stage, at
-0.153 and -0.177 V. Section 12.5 gives the modes chain with the latch.

The sign-off run of E2 (``signoff run --only spec`` on commit 8323a0f)
found the same fault at a disable. At the steps down from codes 11 and 10
the bit edge fell inside a phase and E2 passed it at once. The high plate
of each stopping stage was pulled down alone while its top plate still
joined the stage's output through the output switch, whose gate, the other
top plate, stayed low. In the step from 10 to 00 at ff_hot, stage 1 drew
N1 down from 3.25 to 2.54 V within 0.25 ns (1.5025 to 1.5028 us), and stage
2's B, joined to N1 through MN2, took PB to -0.16 V through its flying
capacitor against its pull-down. The final pull-up of PB then read 1.961 V
from drain to source. The steps from 11 to 01, 11 to 00 and 10 to 00 read
1.958, 2.007 and 1.961 V at ff_hot against the project's 1.95 V.

In the kept design the latch's input pMOS takes the complement of SHARE
as its input nMOS does, so a disable waits for the next dead time. Both
plates of a stopping stage are then shared at about 0.9 V when both
pull-downs take them, and its top plates commute as at any phase edge.
Two more devices hold the input's middle nodes at their rails on SHARE
while their side is shut. The attempts below ran the step benches on the
schematic, E2 and the wider pull-downs at ff_hot and ss_hot, the others at
the corners named. Each cell gives the largest 01v8 stress of step_11_00
and its device, and the lowest plate of any stage in that run.

.. list-table::
   :header-rows: 1
   :widths: 8 44 24 24

   * - No.
     - Change
     - ff_hot
     - ss_hot
   * - E2
     - First latch, final pull-down 6 um
     - 2.007 V, stage 2's PB pull-up, -0.207 V
     - 1.994 V, the same device
   * - K1
     - E2 with the final pull-down at 9 um
     - 1.967 V, the same device, -0.167 V
     - 1.964 V, the same device
   * - K2
     - E2 with the final pull-down at 12 um
     - 1.9495 V, the same device, -0.150 V
     - 1.929 V, the same device
   * - K3
     - E2 with the final pull-down at 15 um
     - 1.946 V, the same device, -0.145 V
     - 1.919 V, the latch's complement pMOS
   * - K4
     - E2 with the final pull-down at 18 um
     - 1.922 V, the latch's complement pMOS, -0.111 V
     - 1.925 V, the same device
   * - E3
     - Disable only in a dead time, middle nodes left floating
     - 2.0285 V, the input's clocked nMOS, -0.033 V
     - 2.032 V, the same device
   * - E3a
     - E3 with the late inverter's pMOS at 0.42 / 1 um
     - 2.029 V, the same device, -0.146 V
     - 2.028 V, the same device
   * - E3b
     - E3 with the late inverter's pMOS at 0.42 / 2 um
     - 2.028 V, the same device, -0.165 V
     - 2.026 V, the same device
   * - E4
     - E3 with the middle-node holds on SHARE (kept)
     - 1.897 V, a delay pMOS of the clock generator, -0.033 V
     - 1.899 V, the same device

A wider pull-down (K1 to K4) only resists the kick, and it puts back the
gate charge that section 12.2 removed, so none was kept and its power was
not measured. In E3 the input's floating middle node fell 0.35 V under VSS
as the enable and the clock complement fell together (stage 2 at tt, 2.0005
to 2.0010 us), and the stored node's rise then put 2.00 to 2.11 V across
the clocked nMOS at five corners. A slower late inverter (E3a, E3b) brought
the plates' kick back. Holds gated by the stored node rather than SHARE
joined the stored node to VSS through the open input nMOS in each phase, so
a disabled stage came back on (a stage alone at tt), and were not run
further.

With E4 the lowest plate of step_11_00 reads -0.031 to -0.095 V over five
corners (``signoff sim signoff/pump3.toml step_11_00``), and no stage
device leads the 01v8 stress of any bench. The sign-off run of section
12.5 gives every bench.

A disable that waits for a dead time leaves the latch no state of its own
at a bench's operating point. In the first sign-off run of E4, single,
singlestress and release read 2.21 to 2.59 V on their 01v8 devices in the
first 2 ns, a disabled stage driving its plates until its first dead time.
Every bench with presets now presets each stage's latch to its first code,
and tests/test_benches.py reads them against the codes. A second test of
tests/test_circuits.py disables a stage 8.3 ns into phase 1 and holds the
high plate above 1.7 V to the phase's end, both plates under 0.05 V from
270 ns and above -0.05 V throughout, at tt and ss -40 C. E2 fails it, its
high plate at 0.003 V.

12.4 Stage layout
-----------------

The enable latch adds 14 devices and the clamps 2, and the first row of
the floor, which had held the latch switches, their wells and the guard's
n-well island, left no free column under the plates for their drops. The
row then stepped round the drops and the stage grew to 29012 um2. The
floor now keeps the first row for the latch switches alone, their n-well
island first, and lets the other islands fill the rows after it. The
stage is 20271 um2 against 18207 um2 before, in five rows against four,
and 124.085 x 163.36 um. The latch's middle-node holds took it from 19825
um2, since they widen the second and third rows by 2.1 um each. The
drawn checks pass on it (doc/cells.rst, section 4.3).

12.5 Pump at five corners
-------------------------

The kept netlist ran the long forms with ``signoff sim signoff/corners.toml
modes startup full single``, the run that ``make corners`` makes, on eight
cores before the clean-clone CI run of section 12.6. The table gives the
same figures as section 10.7 gives for the release before.

.. list-table::
   :header-rows: 1
   :widths: 10 9 9 9 9 9 9 9 9 9 9

   * - Corner
     - vout_v (V)
     - Efficiency (%)
     - dead_ns
     - ripple_mv
     - vstress_v (V)
     - vstress_lv_v (V)
     - single vout_v (V)
     - startup_us
     - vhigh_end_v (V)
     - startup vstress_v (V)
   * - tt
     - 6.214
     - 74.47
     - 1.496
     - 13.31
     - 4.689
     - 1.904
     - 3.288
     - 3.95
     - 6.259
     - 4.699
   * - ss_cold
     - 6.306
     - 76.93
     - 1.732
     - 13.24
     - 5.042
     - 1.932
     - 3.314
     - 4.80
     - 6.335
     - 5.044
   * - ss_hot
     - 6.190
     - 73.66
     - 1.671
     - 12.27
     - 4.514
     - 1.899
     - 3.276
     - 3.80
     - 6.248
     - 4.546
   * - ff_cold
     - 6.145
     - 73.73
     - 1.315
     - 15.25
     - 4.836
     - 1.911
     - 3.271
     - 4.40
     - 6.180
     - 4.838
   * - ff_hot
     - 6.075
     - 70.31
     - 1.363
     - 14.57
     - 4.604
     - 1.901
     - 3.247
     - 3.50
     - 6.130
     - 4.635

Every corner holds the plan's 69 % in the long full bench, at 70.32 % at
ff_hot against 64.67 % before, and the plate drivers' saving of section
12.2 shows at every corner, 1.44 to 5.65 points. The output is 0.02 to 0.08
V lower, from the halved drivers. The start-up takes 0.15 to 0.40 us longer
and still ends by 4.80 us at ss_cold. The 30 mismatch samples of the long
full bench at tt, in the same run, read 6.211 to 6.216 V and 1.419 to
1.549 ns.

The long modes bench reads 1.915 to 2.010 V on its 01v8 devices, the
decoder's EN1 output inverter at the step from 00 to 11 at every corner
(P13), and no stage device leads. Its climb from code 00 reads 4.589 V at
ff_cold and 4.610 V at ss_cold 2 us after the step, and the short modes
bench 4.590 and 4.620 V, against 4.782 and 4.901 V in the release
before's short modes bench, so the 5.0 V row is missed by more than
before. That loss is not traced. Its charge back into VIN reads
3.11 pC at most, at ss_cold, against the project's 20 pC.

The short forms of the kept netlist come from the clean-clone CI run of
section 12.6, and those of the release before (commit 5d40024) from
``signoff sim signoff/pump3.toml full single startup modes`` on that
commit's netlist and benches, run for this comparison. The first table
gives full and single, the second the start-up and the modes chain.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - full vout_v before (V)
     - after (V)
     - Efficiency before (%)
     - after (%)
     - single vout_v before (V)
     - after (V)
   * - tt
     - 6.077
     - 6.035
     - 70.89
     - 72.33
     - 3.298
     - 3.283
   * - ss_cold
     - 6.164
     - 6.107
     - 72.97
     - 74.11
     - 3.328
     - 3.310
   * - ss_hot
     - 6.081
     - 6.007
     - 69.89
     - 71.31
     - 3.296
     - 3.271
   * - ff_cold
     - 6.006
     - 5.987
     - 70.38
     - 72.16
     - 3.275
     - 3.267
   * - ff_hot
     - 5.957
     - 5.926
     - 64.10
     - 69.00
     - 3.256
     - 3.243

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - startup_us before
     - after
     - startup vstress_v before (V)
     - after (V)
     - modes vstress_v before (V)
     - after (V)
     - modes vstress_lv_v before (V)
     - after (V)
   * - tt
     - 3.70
     - 3.95
     - 4.711
     - 4.699
     - 5.001
     - 4.957
     - 2.079
     - 1.957
   * - ss_cold
     - 4.40
     - 4.80
     - 5.071
     - 5.044
     - 5.262
     - 5.214
     - 2.095
     - 2.011
   * - ss_hot
     - 3.45
     - 3.80
     - 4.606
     - 4.546
     - 4.674
     - 4.633
     - 2.023
     - 1.950
   * - ff_cold
     - 4.20
     - 4.40
     - 4.850
     - 4.838
     - 5.122
     - 5.089
     - 2.058
     - 1.957
   * - ff_hot
     - 3.35
     - 3.50
     - 4.661
     - 4.635
     - 4.788
     - 4.787
     - 2.002
     - 1.915

The short full bench gains 1.14 to 4.90 points and loses 0.02 to 0.07 V of
output, as the long form does. The modes chain's 01v8 maximum falls from
2.002 to 2.095 V, the plate drivers of P12, to 1.915 to 2.011 V, the
decoder of P13.

12.6 CI time
------------

``.ci/run`` took 1241 s, 20.7 minutes, on eight cores on a clean clone of
commit e1191c5, against the plan's 33 minutes. Its steps took 53 s for
pytest, 15 s for ``make check``, 11 s for ``make sweep-signoff`` and 1154
s for ``signoff run``, of which the spec check took 851 s and the faults
check 302 s. The longest job was modes at ff_cold, 373 s. The three
start-up benches add 12 us of simulated time at each corner, and their
jobs took 115 to 165 s (startup10), 79 to 107 s (startup01) and 35 to 49
s (startup00), 132, 84 and 44 s at tt. That run failed on its faults
check, whose step_guard_removed and switch_quarter_vout it did not catch
(doc/design_review.rst, R3, and ``signoff/pending``). The fault
step_guard_removed_lv, added after it, runs the step_11_01 bench once more
at five corners.

Under ``taskset -c 0,1`` on a clean clone of commit 262ed5f, with no other
run on the machine, ``.ci/run`` passed in 4465 s, 74.4 minutes, against
the sixty minutes of the CI limit. Its steps took 127 s for pytest and
4309 s for ``signoff run``, of which the spec check took 3632 s and the
faults check 677 s. The release before took 59.5 minutes there (section
8.4), so the start-up benches and the added fault cost about 15 minutes on
two cores. The eight-core time, which the plan's goal is set on, holds.

13 Stage drawn by function
==========================

The stage of section 12.4 was drawn again with its gates in rows, a rail
band for abutment and a denser floor (plan, section 7.2). Its circuit is
the one of section 12. doc/cells.rst, sections 4.2, 4.4 and 5, gives the
drawing. Every figure here comes from ``segpump stage``, from ``signoff
sim`` of the plates and stage_extra benches, from ``make power`` or from
this release's ``signoff run signoff/pump3.toml``, as each says.

13.1 Plate drivers as gate rows
-------------------------------

Each plate driver had its nMOS in one island and its pMOS in another, on
either side of a shared channel, so each of its inner nets took two met2
risers and a met3 track of 0.8 um pitch. In a gate row each gate is one
column and its inner nets stay on li stubs and 0.4 um met1 tracks between
the two diffusions. The 16 driver nets then read 42.07 fF of wiring on the
first such layout (``signoff sim signoff/pump3.toml plates``), against 214
fF in the islands of section 9.5, and the extracted stage bench took 14.52
uW more input than its schematic at tt, against 28.3 uW.

13.2 Area
---------

The table gives each attempt at the stage's area, each built with
``segpump stage --cfly-pf 10 --stack`` and run through ``signoff run
--only drc,lvs`` clean. The plan's target is 11000 um2.

.. list-table::
   :header-rows: 1
   :widths: 8 62 15 15

   * - Attempt
     - Change
     - Area (um2)
     - Kept
   * - S0
     - the release before, islands only, floor rows of 125 um
     - 20271
     - 
   * - S1
     - the plate drivers, the enable latch and the sharing gate as two
       gate rows
     - 19901
     - yes
   * - S2
     - the guard's and the shifter's gates on VIN and VSS as rows, the
       g5v0d10v5 ones in a VSS ring
     - 19604
     - yes
   * - S3
     - floor rows of 110 um, the least of a sweep from 100 to 200 um
       (100 to 115 um read alike)
     - 17711
     - yes
   * - S4
     - the rail band along the lower edge and 1 um side halos
       (doc/cells.rst, section 4.4)
     - 19285
     - yes
   * - S4a
     - S4 with the guard's row cut between its columns into two rows of
       at most 60 um
     - 20187
     - no
   * - S5
     - tracks and rails 0.3 um apart, rails of 0.4 um but VIN and VSS,
       1.1 um between islands, 0.6 um channel and band gaps
     - 18370
     - yes
   * - S6
     - the islands that miss the driver rows fill the latch's row beside
       the latch, which removes the fourth floor row and its channel
     - 16088
     - yes

The kept stage is 114.46 um by 140.56 um. The two stacked arrays with
their plate margins take 6020 um2, the 13 device groups with their rings
3660 um2 (the sum of their extents), and the rail band with the side halos
about 1300 um2. These come to 10980 um2 before any channel or plate tab, so
the plan's 11000 um2 cannot be met by packing the present groups. The
guard's row alone is 109.3 um by 14.1 um, most of it the two 20 um long
reference devices and the 4 um long sinks beside devices 5 um tall. The
target stays in ``signoff/pending`` with its best figure.

13.3 Driver nets' wiring
------------------------

The table gives the wiring capacitance of the 16 driver nets, the figure
driver_ff of the plates bench, for each attempt.

.. list-table::
   :header-rows: 1
   :widths: 8 62 15 15

   * - Attempt
     - Change
     - driver_ff (fF)
     - Kept
   * - W1
     - the drivers as gate rows, met1 tracks at 0.4 um pitch (S1)
     - 42.07
     - yes
   * - W2
     - nets of pMOS alone on the upper tracks of each row, on S6
     - 42.73
     - no
   * - W3
     - met1 tracks at 0.55 um pitch, on S6
     - 43.17
     - no

On S6 the figure is 42.13 fF. Of the 42.12 fF on S3's extraction, 15.33 fF
goes to VSS, 8.84 fF to VIN, 7.27 fF between two driver nets, and 3.00,
2.74, 1.45 and 1.37 fF to ENB, P2, ENL and P1. W3's wider pitch lengthened
the stubs and poly by more than it cut the coupling between tracks, so the
coupling is not what holds the figure over 25 fF. The target stays in
``signoff/pending``.

13.4 Extracted stage bench at five corners
------------------------------------------

The stage_extra bench runs the stage bench of section 9 on the extracted
stage and on its committed schematic at each corner, and its rows hold the
extra input to 7 uW and the lost efficiency to 1.5 points. The table gives
this release's ``signoff run signoff/pump3.toml`` on S6.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Extracted input (uW), efficiency (%)
     - Schematic input (uW), efficiency (%)
     - Extra input (uW)
     - Points lost
   * - tt
     - 395.16, 83.563
     - 381.50, 86.667
     - 13.66
     - 3.10
   * - ss_cold
     - 393.11, 84.679
     - 379.34, 87.866
     - 13.76
     - 3.19
   * - ss_hot
     - 398.29, 82.795
     - 385.04, 85.828
     - 13.25
     - 3.03
   * - ff_cold
     - 393.33, 83.493
     - 379.45, 86.588
     - 13.89
     - 3.09
   * - ff_hot
     - 404.62, 80.632
     - 392.77, 83.181
     - 11.86
     - 2.55

The extracted stage of section 9.5 took 28.3 uW more than its schematic at
tt and lost 4.57 to 6.15 points, so the rows and the denser floor halved
the loss. Both rows stay missed. ``make power`` on S6 at tt puts the
wiring's f C dV^2 at 10.40 uW on the bottom plates (148.8 fF), 9.22 uW on
the top plates (98.6 fF), 8.82 uW on the phases (88.4 fF, up from 61.6 fF
with the P1 and P2 rails), 3.08 uW on the driver nets and 0.72 uW on the
rest. The classes add up to 32.23 uW, 2.36 times the 13.66 uW measured
(``segpumpkit:project:power_estimate``), so each share below is scaled by
that ratio and is an estimate. The array alone, extracted as the sweep's
``mim_stacked`` in this release's ``make sweep-signoff``, has 56.15 fF from
its bottom plate to the substrate, 90 % of the 62.3 fF that alpha counts
on each bottom plate of the stage. About 4 uW of the bottom plates' 4.4 uW
therefore stays whatever the floor, and the top plates, the phases and the
driver nets, about 8.9 uW together, would have to fall to under 3 uW for
the 7 uW target. The array's top plate has 5.4 fF of the 56 fF that beta
counts, so the top plates' routing to the latch is the largest share left
to a floor. Both rows stay in ``signoff/pending`` with their best figures.

13.5 Forecast of pump3
----------------------

The table gives this release's short full bench on the schematic with
three times each corner's extra input added, the way section 8 of the plan
forecasts the extracted pump. The other cells' and the top level's wiring
are not counted.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Output (uW)
     - Input (uW)
     - Schematic (%)
     - Forecast (%)
   * - tt
     - 750.12
     - 1037.10
     - 72.33
     - 69.58
   * - ss_cold
     - 781.23
     - 1054.20
     - 74.11
     - 71.31
   * - ss_hot
     - 747.11
     - 1047.75
     - 71.31
     - 68.70
   * - ff_cold
     - 731.52
     - 1013.73
     - 72.16
     - 69.31
   * - ff_hot
     - 713.77
     - 1034.52
     - 69.00
     - 66.70

The forecast holds the plan's 66 % at every corner, by 0.70 points at
ff_hot. Three abutted stages are 48265 um2 as the cell ``stage3``, and with
the plan's 5000 um2 for the other cells they come to about 53300 um2
before top-level routing, under row 6's 60000 um2 and over the 40000 um2
that the plan asks of the first drawing.

13.6 CI time
------------

``.ci/run`` took 1293 s, 21.6 minutes, on eight cores on a clean clone of
commit 0f24ca4, against the plan's 33 minutes. Its steps took 75 s for
pytest, 15 s for ``make check``, 10 s for ``make sweep-signoff`` and 1184 s
for ``signoff run``, of which the spec check took 893 s and the faults
check 290 s. The longest job was modes at ff_cold, 374 s. The stage_extra
bench runs both stage benches in 29 to 32 s at each corner, and the extra
cell ``stage3`` adds its drawn checks in seconds. The release before took
1241 s (section 12.6).

Under ``taskset -c 0,1`` on a clean clone of commit 0c498ea, with no other
run on the machine, ``.ci/run`` passed in 4145 s, 69.1 minutes, against
the sixty minutes of the CI limit. Its steps took 140 s for pytest and
3964 s for ``signoff run``, of which the spec check took 3332 s and the
faults check 631 s. The release before took 74.4 minutes there (section
12.6).
