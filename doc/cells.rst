.. ----------------------------------------------------------------------
.. cells.rst    datasheet of the signed-off primitive cells
.. ----------------------------------------------------------------------

===========================
segpumpkit primitive cells
===========================

1 Scope
=======

This sheet gives the five cells that ``signoff/pump3.toml`` signs off so
far, ``cfly``, ``nswitch``, ``pswitch``, the pump stage ``stage`` and three
stages abutted as ``stage3``, the gate rows that the stage is drawn with,
and the size sweep of ``signoff/sweep.toml``. Each figure names the run that
made it. The runs were made on this release with ``signoff run
signoff/pump3.toml``, ``signoff sim`` of the ``plates`` and ``stage_extra``
benches, and ``make sweep-signoff``.

2 Flying capacitor cfly
=======================

``cfly`` is the flying capacitor of one pump branch. It is a 2 x 2 array of
square cap_mim_m3_1 units on one met3 bottom plate, with a via3 field on each
capm top plate and met4 straps that join the top plates.

The table gives the drawn geometry and the capacitance from the kit's
nominal model, C = ca (W + dw)(L + dw) a unit, with ca = 2 fF/um2 and
dw = 0.15 um.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - Unit capm side
     - 35.205 um
     - ``MimArray(unit_pf=2.5, count=4)``
   * - Unit pitch
     - 37.005 um
     - capm gap of 1.8 um
   * - Capacitance, nominal
     - 10.00 pF
     - hand figure, checked against the drawn capm in ``tests/test_views.py``
   * - Cell size
     - 73.21 x 73.21 um
     - lef check of the sign-off run
   * - Area
     - 5359.7 um2
     - ``cfly.area_um2`` of the sign-off run

The extracted netlist of the sign-off run's pex check holds three wiring
capacitors, listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Between
     - Value
     - Reading
   * - BOT and substrate
     - 78.3 fF
     - 0.78 % of the flying capacitance, the bottom-plate parasitic
   * - TOP and substrate
     - 9.85 fF
     - 0.10 % of the flying capacitance, the top-plate parasitic of the
       capacitor alone
   * - TOP and BOT
     - 439.8 fF
     - see below

The 439.8 fF between TOP and BOT is about what Magic's sky130A extraction
rules give for met4 over met3 (84.03 aF/um2 of overlap) over the 4930 um2 of
met4 top plates and straps. Over the capm area the top plate shields met4
from met3, so this part is already inside the MIM device's own
capacitance. Simulations of the extracted netlist therefore see a flying
capacitor about 4.4 % larger than drawn. As the plan defines alpha and
beta, neither counts capacitance between TOP and BOT.

2.1 Stacked units
-----------------

``MimArray(stack=True)`` and ``segpump mim-array ... --stack`` draw each unit
as a cap_mim_m3_2 over a cap_mim_m3_1, in parallel. The met3 plate and a met5
sheet over the array carry the bottom-plate net, and the shared met4 carries
the top-plate net. The lower unit's top plate takes its via3 in one row along
the unit's bottom edge, and the capm2 of the upper unit starts 0.54 um above
that edge, so that no via3 lies within 0.14 um of capm2 (cap2m.8). The upper
unit's top plate takes a via4 field. The met5 sheet comes down to the met3
plate through a met4 strip 1.15 um above the top row of units, which keeps
1.39 um from capm2 (Magic's 1.34 um of cap2m.11). The SPICE view names both
devices, and the plain array stays the default.

The unit side is found by bisection so that the two devices together hold
the unit's capacitance. A unit under 1.98 um of capm side leaves no room for
one via4 in capm2 and is refused with the field, the value and the bound.
The table gives the array that the stage uses, 4 units of 2.5 pF, signed off
as the sweep cell ``mim_stacked``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - capm side, lower unit
     - 25.165 um
     - ``MimArray(unit_pf=2.5, count=4, stack=True)``
   * - capm2, upper unit
     - 24.685 x 24.385 um
     - the same
   * - Capacitance, nominal
     - 10.0014 pF
     - hand figure, 4 x 2 fF/um2 x (25.315^2 + 24.835 x 24.535) um2
   * - Capacitance, extracted
     - 10.0068 pF
     - ngspice at 1 MHz on the extracted netlist, less its 414.6 fF of wiring
       between the plates (``tests/test_mim_stack.py``)
   * - BOT to the substrate
     - 56.1 fF
     - extracted netlist, 0.54 % of the flying capacitance
   * - TOP to the substrate
     - 5.4 fF
     - extracted netlist, 0.05 %
   * - Cell size
     - 53.13 x 56.68 um
     - lef check of ``make sweep-signoff``
   * - Area
     - 3011.4 um2
     - ``mim_stacked.area_um2``, 56 % of the plain array's 5359.7 um2

The test reads the extracted capacitance within 0.2 % of the hand figure,
so a missing upper device or a doubled unit fails it. The met3 plate lies
under the whole array, and the met5 sheet over it shields the top plate,
so the bottom plate's share to the substrate falls from 0.78 % to 0.54 %
and the top plate's from 0.10 % to 0.05 %.

3 Switch pairs nswitch and pswitch
==================================

Each switch pair is two g5v0d10v5 devices with the drain of one on the gate
of the other and a common source. The two finger rows share their middle
source column when the finger count is even. Drains run on met2 buses, the
source on a met1 bus, and each gate bar on met1 takes its riser from the
other device's drain bus.

The table gives the two cells of the pump plan.

.. list-table::
   :header-rows: 1
   :widths: 16 28 14 14 14 14

   * - Cell
     - Devices
     - W each
     - L
     - Fingers
     - Ring
   * - nswitch
     - 2 x sky130_fd_pr__nfet_g5v0d10v5
     - 20 um
     - 0.5 um
     - 4
     - dnw
   * - pswitch
     - 2 x sky130_fd_pr__pfet_g5v0d10v5
     - 40 um
     - 0.5 um
     - 8
     - ntap

The SPICE view writes each device as one finger of W/fingers, with m and
mult set to the finger count. The kit's g5v0d10v5 models pick their bin from
the whole w, so w = 20 um with nf = 4 falls in the 15 to 20 um bin, whose
parameters fail at 5 um a finger (ngspice stops on a negative Pclm). mult
scales the mismatch of the kit's models to the whole gate area. Each line
also gives its finger's drain and source junctions, W x 0.29 um of area and
2 (W + 0.29) um of perimeter, so that a floating node between two devices
carries junction capacitance and a diode in simulation. The lvs check of
this release passes with them.

In ``nswitch`` the pair sits in an isolated p-well with its p-tap ring
(BODY), inside a deep n-well whose n-well ring carries an n-tap ring (DNW),
and the whole is closed by a p-tap guard ring on VSS. In ``pswitch`` the pair
sits in an n-well with its n-tap ring (BODY), closed by a p-tap guard ring on
VSS.

The sign-off run gave these figures.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Size
     - Area
     - Wiring capacitance
   * - nswitch
     - 15.13 x 13.52 um
     - 204.56 um2
     - 54.5 fF
   * - pswitch
     - 18.91 x 10.98 um
     - 207.63 um2
     - 49.7 fF

4 Pump stage
============

``stage`` is one latch stage of ``pump3`` as ``PumpStage(bypass=BypassSwitch())``
draws it with ``segpump stage --cfly-pf 10 --stack``. It holds the two
flying capacitors, the latch switches with their well bias devices and
top-plate clamps, the two plate drivers with the enable latch and the
charge-sharing switch, and the
bypass switch with its n-well pair, step-down guard and level shifter.
doc/sizing.rst, sections 2 and 11, gives the sizes.

4.1 Ports
---------

The table gives the ports. Each is labelled on its met3 track in the top
cell, and a port with tracks in several channels is labelled on each. All
but EN and SEL are labelled on their rails as well (section 4.4).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Use
   * - NIN, NOUT
     - Stage input N(k-1) and output N(k). NOUT also ties the deep n-well.
   * - P1, P2
     - Clock phases into the plate drivers
   * - EN
     - Stage enable, high to pump
   * - SEL
     - Select of the bypass switch from NOUT to VHIGH, high to close once
       the guard has released
   * - LOWV
     - High while VHIGH is low, the shifter's second pull-down path
   * - VHIGH, VLOW, VCAS, FLOOR
     - Pump output and the three rails of the level shifter and the guard
   * - VIN, VSS
     - Supply and ground

4.2 Layout
----------

The two flying capacitors sit side by side on top, 6 um apart, each a
stacked array of four 2.5 pF units (section 2.1, subcircuit
``cfly_stacked``). Each top plate leaves its array on a met4 tab from a
bottom-row unit, 1.4 um clear of the bottom plate (capm.2b), and each bottom
plate on a met3 tab. Met2 drops take both down into the first channel.
Nothing is drawn under a capacitor, and the library's check finds no edge of
nwell, diff, tap, poly, li or met1 inside capm (capm.10) and no via3 near
capm2 (cap2m.8).

The plate drivers and the other gates on VIN and VSS are drawn as gate
rows (section 5). The first driver's gates with the enable latch make one
row, and the second driver's with the charge-sharing gate and switch make
another, so that each driver's inner nets stay on li and met1 inside its
row. The guard's and the shifter's g5v0d10v5 gates on VIN and VSS make a
row each in a VSS ring, and the shifter's 01v8 inverters on VIN a small
row. A row leaves only the nets that other groups use, on met2 risers.

The other devices sit in islands. An island is a row of devices of one
polarity, one oxide and one body, closed by the rings that the primitives
draw: a p-tap ring in a deep n-well with its n-tap ring and an outer p-tap
ring for the latch nMOS, and an n-tap ring with its n-well and an outer
p-tap ring for each other pMOS body. Each device has its source bus on
met1 under the diffusion, its drains on a met2 bus and its gate bar on met1
above, and takes one met2 riser for each terminal. Each ring takes a riser
from its top left corner.

Rows and islands fill floor rows of at most 110 um, the least area of a
sweep of widths (doc/sizing.rst, section 13.2). The latch's islands lead the
first floor row, the pMOS island first, so that the plate drops find free
columns in the first channel. The two driver rows lead the second floor
row. The rest fill the later floor rows first fit and then the first row
beside the latch, and an island wider than a floor row is split by its
devices. The floor rows run in pairs back to back. The first faces up
into the channel under the capacitors, and each later channel serves the
row above it and the row below it. Risers end on met3 tracks of their
channel, nets that do not overlap share a track, and a net rising from
below takes a lower track than one coming down at the same column. The
facing row's nets take tracks of their own in a shared channel, so that no
two nets wait on each other. PA and PB take the top tracks of the first
channel, 2 um from the others, next to their drops. A net with tracks in
more than one place joins them on a 0.4 um met4 column over the rows, set
in the middle of its risers and 0.8 um from the next column. Tracks are
0.4 um wide at a 0.3 um spacing. Facing rows keep the ring gap of their
islands, 3 um beside a deep n-well, 1.5 um beside a gate row and 1.1 um
elsewhere.

When the first row leaves no free column under a narrow plate for a drop,
the row is drawn again with its islands stepping round the drops' columns.
A device wider than the floor widens every row to its own width.
``PumpStage`` refuses a flying capacitor whose unit is too narrow for the two
plate tabs at their columns, a side under 9 um in a one-column array and
under 3.5 um otherwise, with the field, the value and the bound. The table
gives the parameter sets that ran ``signoff run --only drc,lvs,pex,lef`` on
their own views and ``segpump check`` on this release's code, each drawn
under a name of its own, and passed both. No other set was drawn through
sign-off. The pytest cases named draw them on every run.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Parameters
     - Area (um2)
     - Pytest case
   * - The review's set, one 1.91 pF unit, switch_n 21.3, switch_p 7.8,
       bias_w 2.0, share_w 5.1, no bypass switch, plain array
     - 6013
     - draws, library check
   * - The same set with a stacked unit
     - 8618
     - draws, library check
   * - One plain unit of 9.0 um side, with the bypass switch
     - 13841
     - refusal at 8.99 um
   * - Two plain units of 3.5 um side, with the bypass switch
     - 12855
     - refusal at 3.49 um
   * - The stage's own arrays with a latch pMOS of 400 um
     - 28363
     - not run
   * - The stage's own arrays with a latch pMOS of 1000 um, wider than the
       floor
     - 51781
     - draws

The layout takes its devices and their nets from the lines of the stage's
own netlist, with the guard's and the shifter's devices flattened under
their instance names.
This differs from the plan's section 4, where the layout and the netlist are
written by separate code paths. The lvs check therefore judges the drawing
and the routing against the netlist, but a wrong connection in the netlist
would be drawn as written.

4.3 Figures
-----------

The table gives the figures of this release's ``signoff run
signoff/pump3.toml``, with alpha, alpha_all, beta and the driver nets'
wiring from its plates bench on the extracted netlist (``python3 -m
segpumpkit.measure plates``) and the extracted stage bench from its
stage_extra bench.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - Devices
     - 132
     - lvs check, netgen's count on either side
   * - Cell size
     - 114.46 x 140.56 um
     - lef check
   * - Area
     - 16088 um2
     - ``stage.area_um2``, row stage_area, target 11000 um2 of the plan's
       section 7.2, missed
   * - Wiring capacitance
     - 2052.3 fF
     - ``stage.wiring_fF``
   * - alpha, bottom plate to the substrate
     - 0.00598
     - row stage_alpha, target 0.01
   * - alpha_all, bottom plate to every other net
     - 0.00741
     - row stage_alpha_all, target 0.012
   * - beta, top plate to every other net
     - 0.00542
     - row stage_beta, target 0.02
   * - Wiring of the 16 driver nets
     - 42.13 fF
     - ``plates.driver_ff``, row stage_driver_wiring, target 25 fF, missed
   * - Extra input of the extracted stage bench
     - 11.86 to 13.89 uW over five corners
     - ``stage_extra.extra_uw``, row stage_extra_input, target 7 uW, missed
   * - Efficiency lost by the extracted stage bench
     - 2.55 to 3.19 points over five corners
     - ``stage_extra.extra_points``, row stage_extra_points, target 1.5
       points, missed

The flying capacitance of each pair, 10.416 pF, is the eight MIM devices
with the wiring capacitance that Magic puts between the two plates, since
that part is in parallel and pumps charge. Alpha counts the bottom plate's
capacitance to VSS, the net of the substrate taps. doc/sizing.rst, section
13, gives the stage bench at each corner, the attempts at the area and the
driver wiring, and where the extracted stage's extra input goes.

4.4 Rails and abutment
----------------------

A band of met3 rails runs along the stage's lower edge, 0.6 um under the
rest of the cell and across its whole width, so that stages placed side by
side join every shared net without routing. The table gives the rails from
the top down. Each rail takes a via3 from its net's met4 column, and the
column reaches down to it from the net's tracks.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Rail
     - Width (um)
     - Use
   * - NIN and NOUT
     - 0.4
     - one track, NIN from the left edge to its column near the left end,
       NOUT from its column near the right end to the right edge
   * - P1, P2, LOWV, FLOOR, VCAS, VLOW, VHIGH
     - 0.4 each
     - phases, the shifter's and guard's rails and the pump output
   * - VSS, VIN
     - 1.2 each
     - ground and supply

The rails are 0.3 um apart. The cell's content stops 1 um short of its
left and right edges, so that two abutted stages keep 2 um between their
wells, rings and hvi (nwell.8 and hvi.2a). EN and SEL belong to one stage
each and stay on their tracks.

``stage3`` is ``AbuttedStages(count=3)``, written by ``segpump stages
--count 3 --cfly-pf 10 --stack``. It places three copies of the stage cell
with their labels removed, each a cell width from the last, and names the
nets in its own top cell: NIN on the first stage's NIN, N1 and N2 on the
first and second stages' NOUT, NOUT on the third's, EN1 to EN3 and SEL1 to
SEL3 on each stage's own, and each shared rail once. Its SPICE view is the
three stage instances chained NIN, N1, N2, NOUT. In this release's sign-off
run it passes drc, lvs, pex and lef, so every shared net and N1 and N2 are
joined by the abutment alone, and ``segpump check`` passes on it. The cell
is 3 x 114.46 um by 140.56 um, 48265 um2.

5 Gate rows
===========

``Row`` draws devices of one oxide as a row of gate columns, each column
one gate net with its pMOS over its nMOS on one poly line. A VSS rail of
p-tap runs along the row's lower edge and a rail of n-tap in the pMOS's
n-well along its upper edge, each with li and met1 over it. Sources and
drains on a rail join it on li. Every other source, drain and gate joins a
met1 track in the channel between the two diffusions, a source or drain by
an li stub from its contact column and a gate by a pad in the gap before its
column, where the poly of both devices meets on a bar. Stubs from an nMOS
take lower tracks than stubs from a pMOS at the same column, and nets apart
share a track. A port leaves on a met2 riser from a via1 on its track, the
rails each on a riser of their own.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Geometry
     - 01v8
     - g5v0d10v5
   * - Diffusion to the rail's tap
     - 0.27 um
     - 0.37 um (diff/tap.15b)
   * - n-well past p diffusion and n-tap
     - 0.18 um
     - 0.33 um (diff/tap.17)
   * - n-well to n diffusion
     - 0.34 um
     - 0.45 um
   * - Gap between two columns
     - 0.44 um
     - 0.44 um
   * - Track, pitch
     - 0.26 um, 0.4 um
     - 0.26 um, 0.4 um
   * - Ring
     - none
     - p-tap on VSS round the row, 0.43 um from the n-well, hvi 0.2 um past it

A row refuses a device of the other oxide, a body other than its rail, and
a source or drain on the other rail, each with the device named. A row too
short for its risers grows to the right.

``GateRow`` is the row's own cell for the sweep, a NAND of IN and EN
followed by a chain of inverters to OUT, written by ``segpump row``. Its
fields are the inverter count (1 to 12), the width of each nMOS (0.42 to
20 um) and of each pMOS (0.42 to 40 um), and ``thick`` for g5v0d10v5 devices
at L = 0.5 um. A value outside its bound is refused with the field, the
value and the bound, and nothing is written. The ports IN, EN, OUT, VIN and
VSS are labelled on the ends of their met2 risers.

6 Size sweep
============

``make sweep`` draws the primitives at sizes beyond the pump's own, and
``make sweep-signoff`` runs drc, lvs, pex and lef on them. The sweep has no
specification rows, so its verdict is PARTIAL by design, and CI fails only
when one of those four checks fails.

The sweep holds these cells, all passing the four checks in the run of this
release.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Cell
     - Parameters
   * - n_narrow
     - nfet_g5v0d10v5, W 3.48 um in 2 fingers (the narrowest finger a pair
       takes), L 0.5 um, dnw
   * - n_odd
     - nfet_g5v0d10v5, W 15 um in 3 fingers, L 0.5 um, dnw
   * - n_wide
     - nfet_g5v0d10v5, W 100 um in 10 fingers, L 0.5 um, dnw
   * - p_long
     - pfet_g5v0d10v5, W 3.48 um in 2 fingers, L 1.0 um, ntap
   * - p_single
     - pfet_g5v0d10v5, W 6 um in 1 finger, L 0.5 um, ntap
   * - n_thin
     - nfet_01v8, W 8 um in 4 fingers, L 0.15 um, dnw
   * - p_thin
     - pfet_01v8, W 8 um in 2 fingers, L 0.15 um, ntap
   * - n_stage
     - nfet_g5v0d10v5, W 10 um in 2 fingers, L 0.5 um, dnw: the stage's latch
       nMOS as ``fingered`` draws it (its latch pMOS, 40 um in 8 fingers, is
       ``pswitch``)
   * - row_small
     - ``segpump row --count 2``, 01v8, nMOS 0.42 um and pMOS 0.84 um, 31.16 um2
   * - row_large
     - ``segpump row --count 4 --wn 3 --wp 6``, 01v8, the pMOS in two
       fingers, 111.48 um2
   * - row_thick
     - ``segpump row --count 2 --wn 1 --wp 2 --thick``, g5v0d10v5 in its VSS
       ring, 85.00 um2
   * - mim_smallest
     - one unit of 0.003 pF, a capm side of 1.075 um, near the 1 um of
       capm.1
   * - mim_three
     - three units of 0.5 pF
   * - mim_large
     - two units of 5.0 pF, near the library's largest capm side of 50 um
   * - mim_six
     - six units of 2.5 pF in a 3 x 2 array
   * - mim_stacked
     - four stacked units of 2.5 pF in a 2 x 2 array, the stage's flying
       capacitor (section 2.1)
   * - mim_stacked_small
     - two stacked units of 0.0143 pF, a capm side of 2.035 um, near the
       1.98 um under which no via4 fits in capm2
