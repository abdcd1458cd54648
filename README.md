<!-- ------------------------------------------------------------------------
     README.md    SegmentedPumpKit, layout primitives and the pump3 charge pump
     ------------------------------------------------------------------------ -->

# SegmentedPumpKit

## 1 What it is

SegmentedPumpKit is a Python layout-primitive library for the open sky130A kit, `segpumpkit` with its command `segpump`, and the on-chip step-up charge pump `pump3` drawn with it. The pump is meant to supply the H-bridge of an implant stimulator with 1.8 V to 5.5 V from a 1.8 V input. Every part is a dataclass that checks its own parameters and writes a SPICE subcircuit, a GDS layout and a LEF abstract from one object, by separate code paths. The pump stage is the exception: its layout takes its devices and their nets from the lines of its own netlist (doc/cells.rst, section 4.2). Every device is drawn by the library itself with klayout.db.

This release holds the primitives, five signed-off cells with the laid-out pump stage and three stages abutted among them, and `pump3` as a netlist: three latch stages with their plate drivers and charge-sharing switches, the non-overlapping clock generator, the decoder with stage enables and break-before-make bypass selects, the VLOW rail with its LOWV detector, and the bypass switches M1 to M4 with their step-down guards and level shifters. The block runs on the full, single, startup, startup10, startup01, startup00, modes, step, release, guard and lowv benches at five corners. One stage is laid out and signed off as the cell `stage`, with its own benches, and three of them abut as the cell `stage3`. The rest of the pump is not laid out yet, and everything that is missing or missed stands in `signoff/pending`.

## 2 Cells

The table lists the cells that sign-off judges now, each built by the command beside it.

| Cell | Contents | Built by |
|---|---|---|
| cfly | 10 pF flying capacitor, 2 x 2 units of 2.5 pF cap_mim_m3_1 on one met3 bottom plate, met4 top straps | `segpump mim-array --unit-pf 2.5 --count 4 --out build/cfly` |
| nswitch | Cross-coupled nfet_g5v0d10v5 pair, 20 um each in 4 fingers, L 0.5 um, isolated p-well in a deep n-well with its n-tap ring, p-tap guard ring | `segpump switch --kind nfet_g5v0d10v5 --w 20 --l 0.5 --fingers 4 --ring dnw` |
| pswitch | Cross-coupled pfet_g5v0d10v5 pair, 40 um each in 8 fingers, L 0.5 um, n-well with its n-tap ring, p-tap guard ring | `segpump switch --kind pfet_g5v0d10v5 --w 40 --l 0.5 --fingers 8 --ring ntap` |
| stage | One pump stage: two 10 pF flying capacitors of stacked units, latch switches with their well bias and top-plate clamps, plate drivers with charge sharing and an enable latch, bypass switch with its n-well pair, step-down guard and level shifter, and a band of rails along its lower edge | `segpump stage --cfly-pf 10 --stack --out build/stage` |
| stage3 | Three stages abutted, each NOUT meeting the next NIN and every shared rail joined at the abutment | `segpump stages --count 3 --cfly-pf 10 --stack --out build/stage3` |

`segpump row` draws a NAND and a chain of inverters as one row of gate columns, each pMOS over its nMOS on one poly line between a VIN and a VSS rail, in 01v8 devices or with `--thick` in g5v0d10v5 devices closed in a VSS ring. The stage draws its plate drivers, and the gates of its guard and shifter, in such rows, and the sweep signs off three rows as `row_small`, `row_large` and `row_thick` (doc/cells.rst, section 5).

`segpump mim-array ... --stack` draws each unit as a cap_mim_m3_2 over a cap_mim_m3_1 in parallel, in about 56 % of the plain array's area, and the sweep signs it off as `mim_stacked` (doc/cells.rst, section 2.1). The plain array stays the default.

The pump is built by `segpump pump --stages 3 --cfly-pf 10 --stack --out build/pump3`, or in Python by `Pump(stages=3, cfly=MimArray(unit_pf=2.5, count=4, stack=True, name="cfly_stacked"), bypass=True).write("build/pump3")`. It writes pump3.spice alone and says that GDS and LEF are not built yet. Its ports are VIN, VSS, CLK, BIT1, BIT2 and VHIGH. The control code is BIT2 BIT1 with BIT2 the high bit, as in Table 3.1 of the adaptive converter thesis, so code 00 runs no stage and closes M1 onto VIN, 01 runs stage 1, 10 stages 1 and 2, and 11 all three. The core without the bypass path stays available with `--no-bypass` or `bypass=False`, in which VHIGH is N3 and one to three stages may be asked for. With the bypass path the control-bit table needs three stages, and other counts are refused. doc/sizing.rst gives the sizes and figures.

The ports of each cell are labelled on metal in its top cell.

| Cell | Ports |
|---|---|
| cfly | TOP (met4, capm top plate), BOT (met3 bottom plate) |
| nswitch | A, B (drains, met2), S (common source, met1), BODY (p-well tap), DNW (deep n-well tap), VSS (guard ring) |
| pswitch | A, B (drains, met2), S (common source, met1), BODY (n-well tap), VSS (guard ring) |
| stage | NIN, NOUT, P1, P2, EN, SEL, LOWV, VHIGH, VLOW, VCAS, FLOOR, VIN, VSS, each on a met3 track, and all but EN and SEL on a met3 rail across the cell, NIN at its left end and NOUT at its right |
| stage3 | NIN, N1, N2, NOUT, EN1 to EN3, SEL1 to SEL3, P1, P2, LOWV, VHIGH, VLOW, VCAS, FLOOR, VIN, VSS, on met3 |

## 3 Set-up

Two commands set the project up on a machine that has the tools of section 4. The first installs the package and builds every view, the second runs the tests.

```
python3 -m pip install -e ".[test]" && make views
python3 -m pytest -q -n auto
```

`make views` writes NAME.spice, NAME.gds and NAME.lef of each cell under build/, and pump3.spice, and `make update-views` copies the SPICE and LEF files into views/, where they are committed. `make sweep` draws the primitives at further sizes, and `make check` runs the library's own rule check, `segpump check`, on every cell of both sets: the guard rings, capm.10 as the kit's KLayout deck writes it (nwell, diff, tap, poly, li and met1 each clear of a capm shape or covering it whole, so that no edge of theirs lies inside it) and cap2m.8 (no via3 cut under cap2m or within 0.14 um of it), two rules that neither deck of sign-off runs. `make breakdown` runs the block in code 11 with each part on a supply of its own and prints where the input power goes, at tt or at a corner given as `CORNER=ff TEMP=125 RC=low` (ff_hot, whose capacitors follow the cap corner). `make leakage` prints one stage's VIN draw with the clock stopped in phase 1, phase 2 and the dead time, and the current of each of its thin pMOS, at the same corners. `make power` runs the stage bench at tt on the extracted stage and on its schematic and breaks the extracted stage's wiring power down by net class with `python3 -m segpumpkit.measure power`. `make beta-drop` runs the stage bench at tt on the extracted stage with and without the capacitance that beta counts, and prints the drop beside the one sizing.py gives. `python3 -m segpumpkit.sizing` prints the hand figures of the plan. `make corners` runs the long forms of the full, single, startup and modes benches at five corners, and `make mc` the long full bench at 300 mismatch samples, both with `signoff sim` and for the datasheet's settled figures. `.ci/run` does all of this but the studies, `make corners` and `make mc` on a clean clone, then runs sign-off and prints the wall time of each step.

## 4 Tools

The project needs the machine's tools below. None of them is installed by pip. pip installs the Python packages, klayout and numpy, and pytest with pytest-xdist for the tests.

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC with the kit's KLayout deck and Magic's full rules, LVS with Magic and Netgen, extraction, LEF, the specification rows, committed views and planted faults |
| Magic, Netgen, KLayout | Called by `signoff` |
| ngspice | The benches, and the tests that simulate views and circuits |
| sky130A under $PDK_ROOT | Layers, rules, device models and the MIM capacitor's parameters |

## 5 Sign-off

`signoff run signoff/pump3.toml` judges the project. Its last line is the verdict. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the project is then not signed off. The specification rows and corners are the locked `signoff/pump3.limits.toml`, which the configuration includes unchanged.

The benches are plain ngspice decks under benches/ that instantiate `pump3` or `stage`, and the guard bench a shell script that writes one around the pump3 netlist. Each bench's post command is `python3 -m segpumpkit.measure`, which reads the run's raw file and netlist and prints the figures named below. The plates bench is that command alone, on the extracted netlist of `stage`. Sign-off runs the short forms of section 10 of the plan, which fit the CI budget. Their long forms lie in benches/long/ and run from `signoff/corners.toml` (`make corners`), and doc/sizing.rst, section 10, compares the two.

| Bench | Run | Figures |
|---|---|---|
| full | code 11 from VHIGH 5.45 V for 1.5 us, window 1.0 to 1.5 us | vout_v, efficiency_pct, dead_ns, ripple_mv, vstress_v, vstress_lv_v |
| fullstress | code 11 from VHIGH 6.65 V for 0.5 us, above every corner's settled level | vstress_v, vstress_lv_v |
| single | code 01 from VHIGH 3.05 V for 1.5 us, window 1.0 to 1.5 us | vout_v, vstress_v, vstress_lv_v |
| singlestress | code 01 from VHIGH 3.55 V for 0.5 us | vstress_v, vstress_lv_v |
| startup | every node at 0 V, VIN ramped in 100 ns, 8 us | startup_us, vhigh_end_v, pwell_fwd_v, vstress_v, vstress_lv_v |
| startup10, startup01, startup00 | as startup in codes 10, 01 and 00, for 6, 4 and 2 us | startup_us, vhigh_end_v, vstress_v, vstress_lv_v |
| modes | one chain through codes 11, 10, 01, 00 and 11 from code 11's settled level, with every wait for the load's discharge, 13.5 us | vhigh_00_v to vhigh_11_v, vhigh_up_v, drift_mv, reverse_pc, reverse_ma, vstress_v, vstress_lv_v |
| step_11_01, step_11_00, step_10_00 | one step down from its old code's settled level, held 2 us (1.5 us in code 10) and followed for 0.3 us | drift_mv, reverse_pc, reverse_ma, vstress_v, vstress_lv_v |
| release | five runs of 0.6 or 0.8 us from just above the new node, through a guard's release and its switch's closing, into 10 and 00 after 11, into 01 and 00 after 10, and into 01 after 11 | reverse_pc, reverse_ma, vstress_v, vstress_lv_v |
| guard | one step-down guard and the VLOW rail in DC, its node at the level of VIN, N1, N2 and N3 in turn (a shell script around ngspice, since a DC sweep of the whole block falls back on gmin stepping) | release_mv, idle_na, held_ua (no row) |
| lowv | VHIGH ramped from 1.5 to 7 V with the clock stopped | lowv_trip_v, vlow_at_62_v |
| stage | one stage from VIN on ideal 20 MHz phases, 100 uA and 100 pF, NOUT from 3.1 V, window 3 to 4 us | vout_v, efficiency_pct, ripple_mv (no row) |
| plates | the extracted netlist of `stage` | alpha, alpha_all, beta, driver_ff |
| stage_extra | the stage bench on the extracted `stage` and on its committed schematic at the same corner (a shell script) | extra_uw, extra_points |

The step benches and the release bench are split off from the modes chain, and fullstress and singlestress from full and single, so that sign-off spreads them over the cores and the mismatch samples and faults that read full and single do not repeat the stress runs. The start-up benches in codes 10, 01 and 00 have project rows on both stress figures and on vhigh_end_v, with the bounds of the settled rows of their codes (4.3, 3.1 and 1.7 V). Every figure of a split-off bench is held by a project row with the bound that the locked rows and the plan give the same figure elsewhere (5.5 V, 1.95 V, 20 mV either way, 20 pC and 1 mA). The planted fault step_guard_removed must fail the row stress_step of the step_11_01 bench, which it no longer does, and the same patch as step_guard_removed_lv fails its 01v8 row stress_lv_step. The efficiency measurement refuses a window over which the period-averaged VHIGH falls by more than 10 mV, since a pump read while its output falls reads high (doc/design_review.rst, V1). The refusal voids the run, and sign-off then reports the row as an error.

The rows stage_alpha, stage_alpha_all and stage_beta hold the stage's alpha, alpha_all and beta to the plan's 0.01, 0.012 and 0.02, and stage_area its bounding box to the plan's 11000 um2. stage_driver_wiring holds the wiring capacitance of the 16 nets inside the two plate drivers to 25 fF, and stage_extra_input and stage_extra_points the input that the extracted stage adds on its bench to 7 uW and its efficiency loss to 1.5 points, at every corner (plan, section 7.2). Until the pump is laid out, its rows are judged on the schematic as ROW/schematic items and stay in `signoff/pending`, with the rows that the schematic misses. `signoff sim signoff/pump3.toml BENCH --schematic` runs one bench while designing.

`make drc`, `make lvs`, `make pex` and `make lef` run one check each with `signoff run ... --only`. `make sweep-signoff` runs drc, lvs, pex and lef on the size sweep of `signoff/sweep.toml`, whose verdict is PARTIAL because the sweep has no specification rows. None of these targets adds a check of its own.

## 6 Documents

`doc/cells.rst` is the datasheet of the signed-off cells and the size sweep. `doc/sizing.rst` gives the sizes of `pump3`, its hand figures, its schematic figures at five corners, where its input power goes, and the sizing attempts. `doc/design_review.rst` holds the project's table of the design-review findings against the pump plan, with the status of each and the findings of the project's own runs.
