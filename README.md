# Sutau

Sutau characterises standard cells of the SkyWater sky130 kits `sky130_fd_sc_hd` and `sky130_fd_sc_hdll` in ngspice and writes Liberty that OpenSTA and Yosys read. Every table comes from our own ngspice runs; from the kits we take netlists, LEF areas and the Liberty header's units, thresholds and slew derate.

The first release characterises twelve cells in both kits: inv_1, inv_2, inv_4, inv_8, buf_1, nand2_1, nor2_1, nand3_1, o22ai_1, a21oi_1, mux2i_1 and xnor2_1. The extracted hdll library leaves buf_1 out for now (see the sign-off figures below). The delivered libraries are built on netlists that Magic extracts from the kit GDS, with parasitic capacitance, at tt and 1.80 V, at 25 C and 60 C. The plain libraries are built on the kits' schematic netlists at 25 C only and serve as a cross-check. On the same extracted netlists we fit the logical-effort model d = tau (g h + alpha p_inv) for both kits at 25 C and 60 C (`build/effort/params.csv`, `reports/effort.md`). Our model of an I/O macro's boundary logic is mapped onto every merged library and placed, and its worst interface paths are run in ngspice against STA with our libraries and against the effort model (`reports/correlation.md`). `signoff/pending` lists everything that is not built yet.

## Set-up

The flow needs `tclsh` 8.6, GNU make, ngspice, Magic, Netgen, Yosys, OpenROAD, OpenSTA (`sta`), Icarus Verilog, `gzip`, `sha256sum`, the kits under `$PDK_ROOT` (default `/opt/pdk`), the OpenROAD flow's sky130hd platform under `$FLOW_HOME` (default `/opt/orfs/flow`) and the sign-off command `signoff`, which judges the libraries. Two commands run everything:

```
make          # the whole flow: libraries, effort model, boundary logic, paths, prediction and report under build/
make check    # the flow, the tests and every sign-off run, then the pending list
```

`make check` is what `.ci/run` calls. A library is signed off only when the last line of its `signoff run` is `SIGNOFF PASS`. SIGNOFF OPEN means that what failed stands on `signoff/pending`, and it is not a sign-off.

## Outputs

| file | contents |
|---|---|
| `build/lib/extracted/KIT/sutau_sky130_fd_sc_KIT__CORNER.lib` | merged library of one kit and corner, extracted netlists (CORNER is `tt_025C_1v80` or `tt_060C_1v80`) |
| `build/lib/plain/KIT/sutau_plain_sky130_fd_sc_KIT__tt_025C_1v80.lib` | merged library of one kit, plain netlists |
| `lib/sutau_sky130_fd_sc_KIT__CORNER.lib` | committed copies of the four extracted libraries, written by `make samples`; the sign-off runs check that a rebuild gives the same tables |
| `build/lib/FLAVOUR/KIT/CORNER/CELL.lib` | one cell's library, as characterised |
| `build/lib/FLAVOUR/KIT/CORNER/CELL.capacitance.csv` | each pin's delay-equivalent and full-swing capacitance |
| `build/netlists/extracted/KIT/sky130_fd_sc_KIT__CELL.spice` | a cell extracted from the kit GDS, written only when it matches the kit schematic, under the cell's full name as the sign-off configurations expect |
| `build/lvs/KIT/CELL.log` | Netgen's comparison of the extracted cell with the kit schematic |
| `build/decks/FLAVOUR/KIT/CORNER/CELL.probe.sp`, `CELL.sp`, `CELL.capacitance.sp` | the ngspice decks of one cell: every side state at five grid points, the rest of the grid for the states that can be slowest, and pin capacitance |
| `build/meas/FLAVOUR/KIT/CORNER/CELL.cost` and the other `.cost` files beside the measurements | ngspice's transient time, timepoints and rejected timepoints of each deck, which `make cost` sums into `build/report/cost.md` |
| `build/effort/params.csv` | the effort model: g and alpha of every arc and output edge, with tau and p_inv of its kit and corner, the worst held-out error and the held-out input slews |
| `build/effort/ring.csv`, `build/effort/effort.md` | the ring-oscillator check of tau and p_inv, and the report that `make reports` copies to `reports/effort.md` |
| `build/effort/KIT/CORNER/CELL.chains.sp` | the chain deck of one cell, which sources one circuit per chain from the folder beside it |
| `build/map/FLAVOUR/KIT/CORNER/boundary.v` | the boundary logic mapped onto one merged library, with `boundary.stat` (Yosys's cell count and area) and `boundary.proof` (its equivalence with the design) |
| `build/map/cells.csv` | the cells of every mapped netlist, counted |
| `build/place/FLAVOUR/KIT/CORNER/boundary.spef`, `.sdf`, `.def` | the placed boundary logic: wire parasitics, the SDF that `sta` writes with them, and the placement |
| `build/place/FLAVOUR/KIT/CORNER/boundary.read` | the net count and total wire capacitance, written once OpenSTA has read the SPEF and SDF cleanly |
| `build/paths/KIT/CORNER/paths.sp` | the repaired decks of every exported path of a kit and corner, merged into one, with `paths.plan` (what the comparison reads) and `export/` (what `sta` wrote) |
| `build/paths/KIT/CORNER/paths.csv`, `stages.csv` | every path's STA and ngspice delay, and every stage's `report_dcalc` and ngspice delay, with the error and bound |
| `build/predict/KIT/CORNER.csv`, `CORNER.stages.csv` | the effort model's stage sum and graph arrival of every exported path, and every stage, against ngspice |
| `build/report/correlation.md` | the correlation report, which `make reports` copies to `reports/correlation.md` |
| `build/twins.txt` | which views of every planned cell each kit has |
| `build/signoff/NAME/report.json` | the verdict of each sign-off configuration |

## Sign-off figures

These figures come from `signoff run signoff/NAME.toml` on the tree of commit bfd9f75 (2026-12-20), after `make all` on it; `make samples` gave the committed libraries again byte for byte. They are the figures of commit b5d202e to the printed digit, because no table changed. The kit median is the command's own figure. The arc errors are read from the arcs items of `build/signoff/NAME/report.json`, as (table - ngspice) / ngspice against the slowest side state that ngspice gave for a delay and the nearest side state for a slew. The sign-off command compares the 60 C corner with ngspice but not with the kit, since the kit ships no library at 60 C. It drives every input with the kit's driver waveform, as the configurations declare.

| configuration | netlists | corners | cells | verdict | kit median, 25 C | worst arc between grid points | worst arc on a grid point |
|---|---|---|---|---|---|---|---|
| `signoff/hd.toml` | extracted | 25 C, 60 C | 12 | SIGNOFF PASS | 7.83% | -3.23%, a21oi_1 B1 to Y fall delay at 60 C (38.19 ps against 39.47 ps) | -0.71%, xnor2_1 A to Y rise transition at 25 C |
| `signoff/hdll.toml` | extracted | 25 C, 60 C | 11 of 12 | SIGNOFF OPEN | 7.24% | -3.05%, a21oi_1 B1 to Y fall delay at 25 C (42.48 ps against 43.81 ps) | -0.65%, nand2_1 A to Y rise transition at 25 C |
| `signoff/hd_plain.toml` | plain | 25 C | 12 | SIGNOFF PASS | 8.12% | -3.00%, nand3_1 C to Y fall delay (107.56 ps against 110.89 ps) | -0.53%, xnor2_1 A to Y rise transition |
| `signoff/hdll_plain.toml` | plain | 25 C | 12 | SIGNOFF PASS | 10.64% | -2.29%, xnor2_1 B to Y rise delay (121.99 ps against 124.84 ps) | -0.64%, nand3_1 A to Y rise transition |

The kit medians of the extracted libraries were 5.50% and 4.90% on commit 5d426df, when the decks drove an ideal ramp. With the driver waveform our tables lie above the kit's in 86% (hd) and 82% (hdll) of the points in `models/reference.tt_025C_1v80.csv`, by a median of +7.47% and +6.49%, read from the same sign-off runs.

The extracted hdll library leaves buf_1 out, so `signoff/hdll.toml` is open on its two `present` items, which stand on `signoff/pending`. Its A pin's delay-equivalent fall capacitance (1.742 fF at 25 C, 1.769 fF at 60 C) lies 1.359 and 1.352 times below the charge over swing that the command simulates (2.367 and 2.392 fF), past the command's factor of 1.35. The hd twin is at 1.309, and the plain hdll buf_1 passes. The four extracted libraries run from 143 to 169 kB; copies of them are committed under `lib/`, and each extracted configuration checks that a rebuild gives the same tables.

## Effort model

These figures come from `make effort` on commit bfd9f75 (2026-12-20), and the class bounds passed in `signoff run signoff/hd.toml` and `signoff/hdll.toml` on its tree. The held-out error is (model - ngspice) / ngspice at fanouts 3, 5 and 6, the worst of any arc and edge of the class; the bound is 10%.

| kit | corner | tau (ps) | p_inv | ring period against 10 tau (1 + p_inv) | inverters and buffers | NAND and NOR | AOI and OAI | MUX | XNOR |
|---|---|---|---|---|---|---|---|---|---|
| hd | 25 C | 22.151 | 0.6787 | +1.25% | +1.57% | -1.71% | -1.95% | -1.30% | -1.56% |
| hd | 60 C | 22.039 | 0.6801 | +1.26% | +1.57% | +1.58% | +1.58% | -1.35% | -1.54% |
| hdll | 25 C | 25.503 | 0.6643 | +1.09% | +1.66% | -2.92% | -2.67% | -1.34% | -1.51% |
| hdll | 60 C | 25.895 | 0.6645 | +1.08% | +1.74% | -2.86% | -2.42% | -1.39% | -1.53% |

tau does not rise from 25 C to 60 C in hd, and stands on `signoff/pending` as a miss with both values. The ring oscillators move the same way as the chains (hd inv_1 period 376.48 ps at 25 C, 374.94 ps at 60 C), so we read it as the kit's devices and not as a fault of the fit. hdll p_inv rises by 0.0002 (0.6643 to 0.6645); on the tables of commit d783b6d, before the driver waveform and the paired transitions changed the chains' side states and timing, it fell by 0.0001 and stood on the list.

Each arc is chained in five stages of the cell, each stage driving one next stage and h - 1 dummy copies of the same pin, and the delay of the fourth stage is measured for both output edges, so its input slew comes from real stages. Against seven-stage chains, which had three stages after the measured one, no stage delay moved by more than 0.011% in `make chainstudy` on the tables of commit 23d96c3 (`reports/chainstudy.md`), at 67% of their CPU time. The dummies of a stage are one copy behind a 0 V source, with a current-controlled source drawing h - 2 times that copy's input current from the stage output, which loads the stage as h - 1 copies do (within 0.03% at fanout 4 in `tests/effort.test`, case 11.1). Side inputs stand in the state, among those the arc's `when` allows, whose own table is slowest at the chain's slew and load, looked up from the cell's characterised runs, and an arc whose two edges pick different states is chained in both. The path decks choose their side states by the same procedure (`sutau::states::slowest`); chaining every allowed state once found a slower one at a few points of a21oi_1 and o22ai_1, by up to 1.27% (design review B11). The input is a pulse from an ideal ramp whose second edge waits for the first to settle at stage four, and both stage four before the second edge and stage five at the end must stand within 2% of their rails. Step and window follow the cell's tables at the chain's load, with the step at one fortieth of the faster output edge as in the arc decks. The chains of one arc and side state share a circuit, which the cell's deck reads once with `source` and runs at each fanout with that chain's ramp and current gain; a gain of -1 returns the copy's current, since fanout 1 has no copy. Each load of the models cost 0.37 s of CPU when every chain had a circuit of its own; with the circuits shared the hd mux2i_1 deck at 25 C took 67.1 s of CPU instead of 80.6 s, side by side on idle cores, and no chain delay of either kit and corner moved by more than 0.17% (0.14 ps, hdll a21oi_1 A1 fall at fanout 1 and 60 C), in a one-off comparison outside make. A kit and corner has twelve chain decks. The step benchmark does not cover chain decks; halving the step of the hd inv_1, a21oi_1 and mux2i_1 chain decks at 60 C moved no stage delay by more than 0.13% (0.10 ps, a21oi_1 A2 fall at fanout 1), in a one-off run outside make on the decks of commit f99d1a1.

tau and p_inv come from the inv_1 chains, rise and fall averaged, as the slope and intercept over slope of a least-squares line through fanouts 1, 2, 4 and 8. g and alpha of every arc and edge come from the line through its own chain, divided by tau and by tau p_inv. Fanouts 3, 5 and 6 never reach a fit and carry every reported error. A five-stage inv_1 ring oscillator at fanout 1 is the second simulation: its period must lie within 5% of 10 tau (1 + p_inv). A class whose worst held-out error passes 10% is left out of the parameter table and must stand on `signoff/pending`, and tau and p_inv must rise from 25 C to 60 C or stand there too; `make effort` checks both against the list. The class bounds are `[[spec]]` rows of `signoff/hd.toml` and `signoff/hdll.toml`, fed by `scripts/effort.tcl bench`, which runs the chain decks of the corner through the cache and prints each class's worst held-out error. The planted fault in `signoff/hdll.toml` gives the hdll rows hd's p_inv; `tests/effort_table.test` refits each kit's inv_1 chains by its own sums and fails on it.

## Boundary logic

`designs/boundary/boundary.v` is our model of an I/O macro's boundary logic for two pads, a slice small enough that the worst path to every output and from every input make 20 paths at most. A 4:1 tree of mux2i_1 picks each pad's data from four core sources, an xnor2_1 inverts it in test mode, and an inverter chain of inv_1, inv_2, inv_4 and inv_8 drives the pad. The pad enable of each pad is an o22ai_1 and an a21oi_1 followed by inv_1 and inv_4, and a small decode of the mode, lock, flip and oe_n inputs feeds them. The mode table is in the design, and `tests/map.test` checks it at all 131072 input values. `boundary.sdc` launches every input 0.2 ns after a 2 ns virtual clock with a 0.1 ns transition, requires every output 0.3 ns before the next edge, and loads pad_out with 50 fF, pad_oe with 20 fF and ie with 5 fF.

Synthesis would remove the inverter chain as a double inversion and remap the mux tree, so every cell except the decode is a kit-neutral cell (`SUTAU_INV8`, `SUTAU_MUX2I` and others) with `keep`, and `designs/boundary/techmap.v` turns them into the kit's cells. ABC maps only the decode, with the same area script for every library because Yosys's default script fails on a library without a buffer (design review B12). `make map` maps onto each of the six merged libraries, then fails unless every merged library under `build/lib` has its own netlist, made only of its cells with no Yosys internal cell, holding inv_1, inv_2, inv_4, inv_8, nand2_1, nor2_1, nand3_1, o22ai_1, a21oi_1, mux2i_1 and xnor2_1. buf_1 is the one cell that no netlist holds, since no path needs a buffer. Each netlist is also proved equivalent to the design by Yosys, with the cells' functions taken from our own Liberty.

`make place` places each netlist with OpenROAD on the hd technology LEF and the kit's cell LEF (site `unithd`, 40% utilisation), sets the wire RC of met1 from the sky130hd platform's `setRC.tcl` (1.72375e-4 pF/um), writes the SPEF of `estimate_parasitics -placement` and then the SDF that `sta` computes with it. A separate `sta` run must read every SPEF and SDF with no message at all.

These figures come from `make map place` on commit f48a14a (2026-12-20). Every netlist of a kit is the same at both corners and in both flavours.

| kit | cells | area (um2) | die (um) | nets | total wire capacitance |
|---|---|---|---|---|---|
| hd | 30 | 193.9 | 27.54 x 27.46 | 47 | 59.39 fF |
| hdll | 30 | 224.0 | 29.18 x 29.10 | 47 | 80.39 fF |

Both kits use 2 a21oi_1, 6 inv_1, 2 inv_2, 4 inv_4, 2 inv_8, 6 mux2i_1, 1 nand2_1, 1 nand3_1, 2 nor2_1, 2 o22ai_1 and 2 xnor2_1. `tests/place.test` (case 4) works out the net from pad 0's inv_8 to its port on its own from the DEF and the kit LEF: 16.11 um in hd and 18.59 um in hdll, so 2.776 and 3.205 fF at met1's capacitance, and the SPEF holds 2.776 and 3.205 fF.

## Path correlation

`make paths` times the boundary logic in `sta` with each extracted library, its mapped netlist, SPEF and SDC, and exports the worst path to every output port and from every input port, at most 20 a kit and corner (`find_timing_paths -path_delay max -group_path_count 20 -endpoint_path_count 1`, then `-from` each input). Two pads give exactly 20 distinct paths. `write_path_spice` writes each path against subcircuit stubs, and our repair (`sutau::paths::repair`) makes the deck that ngspice runs:

| repair | why |
|---|---|
| our extracted netlists in place of the stubs | `write_path_spice` stops on device lines with parameters after the model name |
| the SDC load of every output port on a net of the path | it adds none, not even at the end port; the ie port on the decode's nor2_1 net made those paths 14% slow in STA (design review B15) |
| `.temp` of the corner, the models, one merged deck of all paths with renamed nodes and subcircuits | it writes none; the models are read once |
| the input edge rebuilt as the kit's driver waveform over slew x derate / (upper - lower) | it ramps over slew / 0.6 and ignores hdll's derate of 0.75 (R2) |
| every cell's side inputs set to the state its arc allows whose own table is slowest at the stage's slew and load, counted | it ties them from the first sensitising cube (R11) |

Each cell stage is measured from its input pin's 50% crossing to its output pin's, and each path from port to port. After the run every stage output must have started at one rail and settled at the other in the reported direction. STA's path delay is its arrival at the end port less the input delay, as reported. Each stage's delay is `report_dcalc`'s for the path's own arc and edge, calculated along the path with the slew that `report_dcalc` gives for each cell's own arc assigned to its output (`set_assigned_transition`), because STA keeps the worst slew of all arcs at a pin (design review B14).

| figure | bound |
|---|---|
| path delay, STA against ngspice | 10% |
| first stage of a path, `report_dcalc` against ngspice | 5% or 2 ps, the larger |
| every later stage, driven by a cell | 10% or 4 ps, the larger (design review B17) |

These figures come from `make paths` on commit b5d202e (2026-12-20), and `make paths` on commit bfd9f75 gave every path and stage figure again to the printed digit:

| kit | corner | paths | stages | side inputs changed | worst path | worst first stage | worst later stage |
|---|---|---|---|---|---|---|---|
| hd | 25 C | 20 | 116 | 22 | +4.33% (sel[0] to pad_out[1]) | +4.78% (nand3_1 A rise) | +7.28% (nand2_1 A fall) |
| hd | 60 C | 20 | 116 | 22 | +4.08% (sel[0] to pad_out[1]) | +4.82% (nand3_1 A rise) | +6.84% (nand2_1 A fall) |
| hdll | 25 C | 20 | 116 | 22 | +4.22% (sel[1] to pad_out[1]) | +4.64% (nand3_1 A rise) | +7.51% (nand2_1 A fall) |
| hdll | 60 C | 20 | 116 | 22 | +3.88% (sel[1] to pad_out[1]) | +4.61% (nand3_1 A rise) | +6.89% (nand2_1 A fall) |

`paths.csv` and `stages.csv` under `build/paths/KIT/CORNER/` hold every path and stage. The bounds are `[[spec]]` rows of `signoff/hd.toml` and `signoff/hdll.toml`, fed by `scripts/paths.tcl bench`, which runs the corner's path deck through the cache; a wrong edge or a short stage past its floor fails the bench.

## Effort prediction and the correlation report

`make predict` predicts the same paths with the effort model. Every cell's delay is d = tau (g h + alpha p_inv) with g and alpha of its arc and output edge from `build/effort/params.csv`, and h its load (the SPEF wire, the input pins on its net and the SDC load of any output port there) over the capacitance of the pin it is entered at. Arrivals run through the whole netlist in topological order from 0 at every input port, each cell output taking for each edge the latest of its inputs' arrivals plus its delay on that arc. `build/predict/KIT/CORNER.csv` holds, for every exported path, the sum of its stages' delays and the graph arrival at its end port against ngspice, and `CORNER.stages.csv` every stage. The planted fault `effort_fanin_min` in `signoff/hd.toml` takes the earliest fan-in arrival instead; `tests/predict.test` catches it on `tests/cases/fanin/`, whose two fan-in arrivals lie 60 ps apart (140 ps by hand).

These figures come from `make predict` on commit bfd9f75 (2026-12-20). The graph arrival is the latest over every input, so it overstates a path that starts at an earlier input, most of all the short paths from oe_n, lock and oe.

| kit | corner | STA path error, worst and median | effort path error, worst and median | effort graph arrival, median |
|---|---|---|---|---|
| hd | 25 C | +4.33%, +1.41% | -9.17% (oe_n to pad_oe[1]), +0.16% | +8.37% |
| hd | 60 C | +4.08%, +1.01% | -8.66% (oe_n to pad_oe[1]), +0.88% | +9.24% |
| hdll | 25 C | +4.22%, +0.77% | -6.04% (oe_n to pad_oe[0]), +1.94% | +9.50% |
| hdll | 60 C | +3.88%, +0.42% | -5.54% (oe_n to pad_oe[0]), +2.58% | +10.21% |

`make report` writes `build/report/correlation.md` from the CSV files and libraries under `build/`, and `make reports` copies it to `reports/correlation.md`: a row for every path with both models' errors and the deck repairs, 1% histograms of path and stage errors for STA and the effort model per kit and corner, hd against hdll for every twin arc at common physical points (interpolated in both tables at equal 20-80% input times and equal loads in pF) with the capacitance and area ratios, g and alpha of both and a verdict, the same paths' delays in both kits, and what no simulated path exercised.

## Method

### Netlists

Magic (`magic -dnull -noconsole` with the kit's `sky130A.tech`) reads the kit GDS once a kit and extracts every cell of the plan flat, with device area and perimeter and coupling capacitance and without resistance. Before it extracts a cell, it reads the cell's schematic ports (`readspice`), so the subcircuit has the schematic's port order. This also makes a port of a pin label that lies off its pin shape, as the hdll buf_1 X and xnor2_1 Y labels do in the kit GDS (15 nm to the left of the shape). Our own reader then checks every line Magic wrote, sets the port order again and drops zero capacitors.

Netgen compares each extracted cell with the kit's own schematic (hd SPICE, hdll CDL) under the kit's `sky130A_setup.tcl`, with the parasitic capacitors left out (`scripts/lvs_setup.tcl`). A property error counts as a mismatch. The hdll CDL names its transistors as M cards of `nfet_01v8` and `pfet_01v8_hvt`, so the schematic handed to Netgen calls the same models with the `sky130_fd_pr__` prefix, with nodes and parameters unchanged. A cell that does not match gets no extracted netlist, so its extracted flow stops there, and the log under `build/lvs/` names the mismatch. The plain flow does not depend on LVS.

### Decks

We run one deck per cell, kit, corner and flavour. Each input has its own source, and the deck's `.control` section sets levels, ramp and load with `alterparam` and `reset`, so the models are read once, and destroys each transient's plot once it is measured, since ngspice slows as plots pile up. Every output edge gets a transient of its own that starts from the DC state before the edge. Inner nodes then hold the charge of a long stay in that state, which is the slowest way there (hdll a21oi_1 A1 rise at 282 ps and 1.09 fF read 3.6% fast when the edge followed another in the same transient). Every input edge is the kit's driver waveform, the edge of an inv_1 of the same kit inside a chain at fanout 4, scaled so that it crosses the slew thresholds where an ideal ramp of the table slew times the derate over the threshold span would (hd: s/0.6, hdll: 1.25 s); measured 20-80% output times are written divided by the derate. `make waveforms` writes the waveforms to `templates/waveforms.tcl` from ngspice runs at 25 C, and the sign-off configurations declare the same points. An ideal ramp has no tails, and a cell behind a real cell was slower than its table: hdll inv_4 into 21.5 fF took 91.9 ps from the ramp and 97.1 ps behind an inv_1 with the same 20-80% time (design review B13). One behavioural source a deck makes the rising edge, and every input follows it through a linear controlled source between its own two levels, so a falling input has its high level as base. Every library we write declares the same edge as a `normalized_driver_waveform` named `inv_1_fo4`, at every table slew of the library, and every input pin names it in `driver_waveform_rise` and `driver_waveform_fall`; the kits' own libraries declare a linear ramp. A PWL source with the waveform's corners would be cheaper, but it stops ngspice: hd a21oi_1 B1 with A1 low and A2 high, a 0.7775 ns ramp into 1.138 fF at 25 C, failed on both edges with "timestep too small" at the 20% corner (0.242287 ns, a step of 1.28e-24 s), also with a PWL source of its own on each input, while a ramp 0.013% longer ran (design review B18). The internal step is capped at one fortieth of the faster of the input ramp and the expected output edge, but not below a twentieth of the slower of the two, and never above 0.8 ns, so no step exceeds 20 ps. A gate's output swings no faster than its input crosses the high-gain region, and an input ramp much shorter than the output edge is over before the output moves, so a finer cap buys nothing there. Each transient ends once its output has settled: every grid point of a cell has its own window, and an output that stands more than 2% of the supply off its rail at 99% of that window fails the deck, naming the cell and the point. `make windows` (not in CI) finds the windows: it runs every twin of every kit, corner and flavour over its whole grid with the former window (one input edge, three expected output edges and 0.6 ns after the input starts), measures when each output enters the 2% band of its rail, and writes to `templates/windows.tcl` for every point the window that holds the latest of those times, or the input's 50% crossing if that is later, within 99% of it, with a tenth and 10 ps to spare. An output that never enters the band runs again with the 0.6 ns doubled, three times at most; none needed it. In the former windows 61% of the steps came after every output of the point had settled, most of them at slow inputs, where the window waited for the end of the input edge.

Each pin is run in every side state under which the output follows it, and the written arc holds the slowest state at every grid point, with the transition of that same state. The largest transition over the states would pair edges that no circuit has together: at 0.1 ns and 2.9 fF hd mux2i_1 A1 rises in 165 ps with a 131 ps transition when A0 is high and in 135 ps with 163 ps when A0 is low, and a table of 165 ps and 163 ps put the next cell of a path 12% slow. o22ai_1 has three side states a pin and mux2i_1 six runs in all. Only a state that can be the slowest runs on the whole grid. A probe deck (`CELL.probe.sp`) first runs every state and both output edges at the four corners and the middle of the grid. The arc deck then runs the rest of the grid for each state and output edge that is the slowest of its arc, or within 0.5% of the slowest, at one of those five points, and the Liberty is built from both decks. `make statecheck` (not in CI) runs the states and edges that were left out on the rest of the grid and requires every table of every cell, kit, corner and flavour to lie within 0.5% or 0.2 ps of the table built from all states (`reports/statecheck.md`). Over the 72 cells, kits, corners and flavours, 360 of the 468 pairs of a side state and an output edge ran on the whole grid (o22ai_1 12 of 24, mux2i_1 8 of 12, a21oi_1 8 of 10 in every kit, corner and flavour), and every pruned table equals the full-state one to the printed digit (`make statecheck` on commit bfd9f75). A pin whose sense depends on the side state (xnor2_1 A and B, mux2i_1 S) gets a positive_unate and a negative_unate arc, each with a `when` that names its states, and each holds the slowest of its own states. A measurement that fails stops its deck, and that cell gets no Liberty.

Pin capacitance has a deck of its own, at the grid's middle slew and load, in every side state. An inv_1 of the same kit drives the pin through a 0 V source, and `rise_capacitance` and `fall_capacitance` are the delay-equivalent values: the capacitors that give that inv_1 the same 50% delay as the pin, interpolated from two capacitor runs and then run once more, which must reproduce the delay within 1%. The full-swing charge over the supply is measured too, once from an ideal ramp and once through the 0 V source, and the two must agree within 3%. It is written to `build/lib/FLAVOUR/KIT/CORNER/CELL.capacitance.csv` but not to Liberty, because the Miller charge that follows the 50% point does not move a driver's delay. A nand2_1 driving four hd inv_1 is 13% slow on its fall with the full-swing value and within 0.6% with the written one (`tests/capacitance.test`).

Every grid starts with seven input slews, geometric from 10 ps to 1.5 ns, and seven loads, geometric from 0.5 fF to the cell's largest load, where its slowest output transition reaches 1.5 ns with a 10 ps input. Seven by seven is too coarse between grid points. In the first round of the midpoint study, bilinear interpolation missed ngspice at cell centres by up to 3.62 times the arcs check's bound of 5% or 2 ps (plain hd inv_4), and by 3.22 times on an extracted grid (hd inv_8 at 25 C) (`reports/grids.md`). The study therefore refines every grid of every twin, flavour and corner. Each round simulates the grid with the midpoint of every interval of both axes and every cell centre in one deck, and splits each interval whose midpoint or centre uses more than three quarters of the bound. A point measured in an earlier round is not simulated again. The remaining quarter is left for the difference between our decks and the sign-off command's runs, which agree within 0.61% on grid points. The study stops after four rounds, and an axis takes at most fifteen points, the worst intervals first. All 72 grids ended within three quarters of the bound after at most three rounds, at sizes from 7 x 7 (buf_1) to 12 x 15 (plain hd inv_8). Of the 72 studies, 50 ran with the step cap before its twentieth floor (one fortieth of the faster of ramp and edge, up to 0.8 ns) and 22 with the present decks; on full grids of hd a21oi_1 and hd inv_8 at 60 C and hdll xnor2_1 at 25 C the two caps agree within 0.38% or 0.07 ps, a small part of the margin. `make grids` runs the largest-load searches and the studies and writes `templates/grids.tcl` and `reports/grids.md`, which are committed. CI does not run it, and it has not been run again since the decks moved to the driver waveform; the sign-off runs check the tables between grid points with the waveform (the figures above).

`make stepcheck` checks the step cap and the windows. It runs every twin of both kits at every corner and flavour, with its windows, at the two opposite grid corners (slowest slew with the smallest load, fastest slew with the largest), at the other two corners and at the middle of the grid, halves the cap until two halvings agree within 0.05% or 0.02 ps, and requires every delay and transition of the product cap to lie within 0.5% or 0.2 ps of that reference. The slow-slew, large-load corner is included because the cap moves fall transitions most there, and the plan's two corners do not reach it. Without the 0.8 ns ceiling, one fortieth of a 2.5 ns edge put the a21oi_1 fall transition 0.51% (hd) and 0.54% (hdll) above the reference at that corner. With the present rule, the driver waveform and the settle tails, all 4680 figures of the 72 cells, kits, corners and flavours lie within the bound at all five points, the closest to it being the rise transition of plain hd buf_1 at the slowest slew and smallest load, +0.359% (+0.129 ps) (`reports/stepcheck.md`, `make stepcheck` on commit bfd9f75). Caps of one twentieth and one tenth are run beside it as candidates for a cheaper rule; at the middle of the a21oi_1 grid one tenth misses in every kit, corner and flavour and one twentieth in five of the six. CI does not run it.

Decks are cached under `build/cache` by the SHA-256 of their text with every included file in place and the ngspice version, so a second `make` with nothing changed runs no simulation. Every transient of every deck is followed by ngspice's `rusage trantime tranpoints rejected`, and `make cost` sums each deck's transient time, timepoints and rejected timepoints into `build/report/cost.md`, which `make reports` copies to `reports/cost.md`. `SIM_PREFIX` goes in front of every ngspice command, for a scheduler such as `srun -n1`.

## Tests

`tclsh tests/all.tcl` runs the tcltest suites under `tests/`, prints `N passed, N failed` last and exits with 1 on any failure. Inputs we wrote are in `tests/cases/`. The planted faults under `tests/faults/` are patches that `signoff run` applies to a copy of the project; each says in its first lines that it is a deliberate test bug.

`make check` is timed step by step, and `.ci/run` prints each step's time. Three clean-clone CIs of the same code (`taskset -c 0,1 ../shared/tools/ci-clean-clone`) passed on two cores in 2019 s (commit dac9a44: make simulate 1190 s, liberty 22 s, effort 438 s, paths 104 s, test 71 s with 669 tests passed, signoff 166 s), 2125 s (commit 8c281ea) and 2146 s (commit 84b0f60: make simulate 1172 s, effort 514 s, paths 146 s, test 74 s, signoff 194 s). All three lie inside the plan's 45 minutes, and two of them past the 2100 s set for the cheaper decks, so `sutau:ci:budget` stands on `signoff/pending`. The CI of commit 23d96c3, from before the cheaper decks, ran beside that of commit 8c281ea on two other cores and took 3862 s (make simulate 2376 s, effort 950 s, paths 155 s, test 77 s, signoff 259 s).
