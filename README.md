# Sutau

Sutau characterises standard cells of the SkyWater sky130 kits `sky130_fd_sc_hd` and `sky130_fd_sc_hdll` in ngspice and writes Liberty that OpenSTA and Yosys read. Every table comes from our own ngspice runs. From the kits we take netlists, LEF areas and the Liberty header's units, thresholds and slew derate.

The first release covers thirteen cells in both kits: inv_1, inv_2, inv_4, inv_8, buf_1, buf_2, nand2_1, nor2_1, nand3_1, o22ai_1, a21oi_1, mux2i_1 and xnor2_1. The delivered libraries are built on netlists that Magic extracts from the kit GDS with parasitic capacitance, at tt and 1.80 V, at 25 C and 60 C. The plain libraries are built on the kits' schematic netlists at 25 C and serve as a cross-check. On the extracted netlists we fit the logical-effort model d = tau (g h + alpha p_inv) for both kits and corners. Our model of an I/O macro's boundary logic is mapped onto every merged library and placed, and its worst interface paths are run in ngspice against STA and against the effort model. `signoff/pending` lists everything that is not met yet.

## Set-up

The flow needs `tclsh` 8.6 with tcllib, GNU make, ngspice, Magic, Netgen, Yosys, OpenROAD, OpenSTA (`sta`), Icarus Verilog, `gzip`, `sha256sum`, the kits under `$PDK_ROOT` (default `/opt/pdk`), the OpenROAD flow's sky130hd platform under `$FLOW_HOME` (default `/opt/orfs/flow`) and the sign-off command `signoff`, which judges the libraries. `SIM_PREFIX` goes in front of every ngspice command, for a scheduler such as `srun -n1`.

A library is signed off only when the last line of its `signoff run` is `SIGNOFF PASS`. The last line names the verdict, the configuration and the checks that passed, stand open or had nothing to judge. `SIGNOFF OPEN ... (not signed off)` means that every item that failed stands on `signoff/pending`, and it is not a sign-off. `SIGNOFF FAIL` and `SIGNOFF ERROR` end with exit status 1 and 2. On the last full-scope run, of commit d04f008 (`reports/signoff.md`), `signoff/hd.toml`, `hd_plain.toml` and `hdll_plain.toml` end in SIGNOFF PASS, and so do the variants' `hd_drives.toml` and `hdll_drives.toml` at 25 C and 60 C and `hd_plain_drives.toml` and `hdll_plain_drives.toml`. `signoff/hdll.toml` ends in SIGNOFF OPEN on buf_1 alone, which is left out of the extracted hdll libraries (design review B21), and buf_2 gives those libraries their buffer. Our decks run at gmin 1e-18 S, the leakage decks at 1e-19 S as well, and every configuration gives the command 1e-18 S in `[spice] options` (design review V5 and M22).

## Scopes

`make` and `make check SCOPE=full` build the full scope: every first-release twin and drive variant of both kits in every corner and flavour. `make check`, the test command that `.ci/run` calls, builds the CI scope: the extracted libraries whole, with effort, paths, prediction, standby and every planted fault, and the plain libraries on inv_1, nand2_1, a21oi_1, mux2i_1 and xnor2_1 of each kit (one cell of every arc type, with the cells of both plain faults). The lists are in the Makefile by name. The plain sign-off configurations take their cells from `signoff/KIT_plain.ci.toml` or `signoff/KIT_plain.full.toml` (`signoff run signoff/hd_plain.toml -D scope=ci`), and both variants read the same limits and the same pending rows. The CI scope also builds the drive variants nand2_2, nor2_2, nor2_4, o22ai_2, a21oi_2, a21oi_4 and mux2i_2 of extracted hd at 25 C and 60 C, the variants that the drive selection picks in hd (below) with a21oi_4, at both corners, since the variants' path bounds are `[[spec]]` rows of their configuration, which must have every locked corner built wherever it runs. A sampled library maps the small design of its own cells (`designs/sample/`), whose interface paths are its timed-path gate. Yosys's default script is tried on the libraries whole in the scope, so on the plain ones in the full scope only.

`signoff/full.manifest` records the last full-scope run: its commit, each configuration's last line, the cache key of every full-scope probe, capacitance and leakage deck, and the SHA-256 of every file that writes arc, chain and path decks, which depend on simulated tables. `make manifestcheck`, a step of `make check`, writes every full-scope deck that needs no simulation and fails, naming the deck or file, when one outside the scope differs from the manifest. A change that moves such a deck or file therefore lands only with a full-scope run: `make check SCOPE=full`, then `make manifest` and `make samples`, and the manifest and `lib/` committed with it.

The clean-clone CI of commit 8896568 (`taskset -c 0,1 ../shared/tools/ci-clean-clone`) ran the CI scope in 1874 s on two cores. With `SCOPE=full` in its environment the same command runs the full scope as CI does: on commit e48dd92 the whole first release took 1971 s and 2135 s on two cores, with the other six cores busy. `make check SCOPE=full` on commit 81cff5e ran in 782 s on eight cores from an empty cache, `make simulate` 333 s of it; that first full-scope run left out the manifest check, since no manifest existed before it. Both runs' times per target are in design review V2. With the drive variants, `make check SCOPE=full` on commit 32be683 took `make simulate` 303 s and `effort` 374 s on eight cores, the first release's decks answered from the cache of the full-scope run of commit 0a0a34c.

## Budgets

| run | budget | measured |
|---|---|---|
| `make check` (CI scope), clean clone, `taskset -c 0,1 ../shared/tools/ci-clean-clone` | 2700 s on two cores | 3276 s on commit 5a20636, past the budget (`signoff/pending`): simulate 1196 s, effort 884 s, paths 145 s, sizing 552 s, test 172 s, signoff 225 s. Commit 968a2d9 took 3321 s beside it on the same host and 2496 s on an earlier one (simulate 1001 s, effort 677 s, paths 94 s, sizing 415 s, test 93 s, signoff 131 s) |
| `make check SCOPE=full` | 45 minutes on eight cores | 1981 s (33.0 minutes) on commit 968a2d9 from an empty cache on eight cores: simulate 987 s, effort 473 s, paths 61 s, sizing 205 s, test 73 s, signoff 131 s. On commit f1bd619 from an empty cache on eight cores it took 3637 s to the end of its sizing step, past the budget (`signoff/pending`): simulate 1444 s, effort 1326 s and paths 165 s, with the same ngspice timepoints in every arc, probe and capacitance deck as before and 0.4 to 3.8 times the transient seconds. With that run's sizing model and pending rows, commit d04f008 took 568 s more (sizing 124 s, test 112 s, signoff 290 s) |

`.ci/run` and `make check` print each step's time, so every run measures both.

## Drive variants

_2 and _4 of nand2, nor2, nand3, o22ai, a21oi, mux2i and xnor2 exist in both kits (plan, "Drive variants and integer drive selection"). They are extracted and compared with the kit schematic like the twins, and characterised in both flavours, extracted at 25 C and 60 C and plain at 25 C, into libraries of their own, `sutau_drives_sky130_fd_sc_KIT__CORNER.lib` and `sutau_plain_drives_sky130_fd_sc_KIT__tt_025C_1v80.lib`, so that the first release's libraries and configurations stay as they were. `signoff/KIT_drives.toml` and `signoff/KIT_plain_drives.toml` sign them off, with the cells of each scope in the scope's file (`.ci.toml` or `.full.toml`). Their chains join the effort fit at both corners, every arc with its own g and alpha, held to the bound of its class, and `reports/effort.md` compares each variant with the paper's assumption that g and alpha stay and capacitance and leakage scale with n. Each variants' library maps a small design of its own, one stage of each variant it holds, which `scripts/drives_design.tcl` writes from the Makefile's list of the scope; it is mapped, proved, placed and path-timed with the first-release library of the same flavour, kit and corner, since the variants' library holds no inverter or buffer. The extracted variants' path and stage bounds are `[[spec]]` rows of their configurations (`scripts/paths.tcl bench KIT build drives`); the plain ones are held to them by the path flow's own check, as the plain first-release libraries are. The extracted flow of hdll a21oi_2 is not built, since its layout does not match the kit schematic (`signoff/pending`); its plain flavour is.

## Drive selection

The effort sizer (`sutau/sizing.tcl`, plan "Drive variants and integer drive selection") sizes every gate of the boundary logic, the staging chain too, from drive 1 to the drives of its kind in the package's table, up to n_max: inv_1 to inv_8 for inverters, _1, _2 and _4 for every other kind, a drive that the kit's libraries lack left out (hdll a21oi_2). It minimises the paper's weighted sum of dynamic power (0.1 activity at 500 MHz over every net's wire, port load and input pins) and standby leakage at the unsized netlist's least leaky vector, with every output's effort arrival within its target at 25 C and 60 C, from each variant's own g and alpha and its pin capacitance in the library. It solves the continuous problem, rounds each size to the nearest drive, and searches the drives again from there, as the paper does. The model is the committed full-scope one, `lib/` with `lib/effort_params.csv`, so that the CI scope sizes exactly as the full scope does; a pick that the scope does not build at a verified corner fails with the cell named.

`make sizing` writes the unsized netlist (`build/sizing/KIT/unsized.v`) and path-times it at both corners, sets three targets per output a quarter, a half and three quarters of the way from its ngspice arrival to its arrival with every output fastest together, and runs up to three rounds per target. Each round is mapped with the variants, proved equivalent to the design, placed, timed in STA and run in ngspice through the path flow at every verified corner (25 C in CI, both in the full scope). Its paths and stages are compared with the path flow's bounds: a netlist with one past them stands on `signoff/pending` as `sutau:sizing:bounds:KIT/CORNER/NAME` with its figures (design review M19), and a stage whose ngspice edge is not STA's fails. Where a round misses a target in STA or ngspice, the next one tightens that output by the miss. OpenROAD's `repair_timing` (`scripts/repair.tcl`, resizing alone) sizes the same unsized netlist to the same targets on the same libraries at 25 C and is verified the same way. A target that the last round still misses stands on `signoff/pending` as `sutau:sizing:KIT/targetN/PORT/CORNER` with its figures. `reports/sizing.md` gives every target, output and corner with the effort, STA and ngspice arrivals of both sizings, their power and area against the unsized netlist and against each other, the rounds taken, and every gate's cell.

Grids. A cell's grid is studied from seven by seven at the extracted flavour's 25 C corner and in the plain flavour. Every other corner of the extracted flavour starts from the 25 C grid: `make grids` simulates each of its midpoints at the new corner and keeps the grid where every one lies within three quarters of the 5% or 2 ps bound, as the study itself requires (plan, "The 125 C corner"); a cell that misses is studied afresh from seven by seven. The plain flavour takes no start, since the extracted grid ends at the extracted cell's largest load, up to 21% below the plain cell's (hdll mux2i_2, 89.71 against 108.2 fF). `reports/grids.md` names the start of each grid, its share there, and the transients and CPU seconds of its study. `make grids STUDY_CELLS=... STUDY_FLAVOURS=... STUDY_CORNERS=...` and `make windows` with the same variables study some cells and keep every other committed row.

## Commands

| target | what it does | CI |
|---|---|---|
| `make` (`all`) | the flow: libraries, effort model, boundary logic, paths, prediction, correlation report | yes |
| `twins`, `headers`, `netlists` | which views each kit has, each kit's header, plain and extracted netlists with LVS | yes |
| `decks`, `simulate`, `liberty`, `merge` | the ngspice decks, their runs through the cache, one Liberty a cell, the merged libraries | yes |
| `leakage` | the standby model's I_leak and s factors in `build/leakage/params.csv`, and I_leak's rise with temperature against the pending list | yes |
| `effort` | chain and ring decks, the fit and its checks against the pending list | yes |
| `map`, `place` | the boundary logic mapped onto every merged library, proved equivalent and placed | yes |
| `defaultmap` | Yosys's default script on a small unit of ours with every merged library, timed by OpenSTA | yes |
| `paths`, `predict`, `standby`, `report` | path decks against STA, the effort prediction of the same paths, the boundary logic's standby model against ngspice, `build/report/correlation.md` and `leakage.md` | yes |
| `test` | `tclsh tests/all.tcl` | yes |
| `signoff` | `signoff run` of every configuration of the scope, each log in `build/signoff-NAME.txt` | yes |
| `speccorners` | fails, naming the configuration and corner, when a configuration with `[[spec]]` rows names a locked corner with no library built in the scope | yes |
| `scopegates` | prints the scope's merged libraries, their timed-path gates and the variants' designs, for the tests | no |
| `check` | what `.ci/run` calls: the flow steps of the CI scope timed one by one, `test`, `signoff`, then `scripts/pending.tcl`; `SCOPE=full` for the full scope | yes |
| `manifestcheck` | every full-scope deck that needs no simulation, and every writer of the others, against `signoff/full.manifest` | yes |
| `manifest` | writes `signoff/full.manifest` after a full-scope `make check` | no |
| `cost` | sums ngspice's transient figures into `build/report/cost.md` | no |
| `signoffreport` | `build/report/signoff.md` from the runs that `make signoff` left | no |
| `sizing` | the drive selection: the unsized netlist, the targets, each round of the effort sizer and `repair_timing`'s netlists, each path-timed at the verified corners, and the pending check | yes |
| `scopesizing` | prints the verified corners, the cells the sizer may pick and the netlists of the drive selection, for the tests | no |
| `reports` | copies the effort, correlation, leakage, sizing, cost and sign-off reports to `reports/`, after `make signoff` | no |
| `samples` | copies the extracted libraries, the drive variants' too, and the effort parameters to `lib/` | no |
| `grids`, `windows`, `waveforms` | write `templates/grids.tcl`, `templates/windows.tcl` and `templates/waveforms.tcl` | no |
| `stepcheck`, `statecheck`, `chainstudy`, `capstudy` | the studies behind the step cap, the side-state pruning, the chain length and the capacitance definition | no |
| `clean` | removes `build/` | no |

## Outputs

| file | contents |
|---|---|
| `build/lib/extracted/KIT/sutau_sky130_fd_sc_KIT__CORNER.lib` | merged library, extracted netlists (CORNER `tt_025C_1v80` or `tt_060C_1v80`) |
| `build/lib/plain/KIT/sutau_plain_sky130_fd_sc_KIT__tt_025C_1v80.lib` | merged library, plain netlists |
| `build/lib/extracted/KIT/sutau_drives_sky130_fd_sc_KIT__CORNER.lib`, `build/lib/plain/KIT/sutau_plain_drives_sky130_fd_sc_KIT__tt_025C_1v80.lib` | the drive variants' merged libraries |
| `lib/sutau_sky130_fd_sc_KIT__CORNER.lib`, `lib/sutau_drives_sky130_fd_sc_KIT__CORNER.lib` | committed copies of the extracted libraries; the sign-off runs (of the variants, only those of the full scope) check that a rebuild gives the same tables |
| `build/lib/FLAVOUR/KIT/CORNER/CELL.lib`, `CELL.capacitance.csv`, `CELL.leakage.csv` | one cell's library, every pin capacitance we measured (a `max` row, which Liberty gets, and a row for each side state), and the supply currents and power of every input vector |
| `build/netlists/extracted/KIT/sky130_fd_sc_KIT__CELL.spice` | an extracted cell that matches the kit schematic (LVS log in `build/lvs/KIT/CELL.log`) |
| `build/decks/FLAVOUR/KIT/CORNER/CELL.probe.sp`, `CELL.sp`, `CELL.capacitance.sp`, `CELL.leakage.sp` | probe, arc, capacitance and leakage decks of one cell |
| `build/leakage/params.csv` | the standby model: every cell and vector's power with n, I_leak of its kit and corner, and s |
| `build/leakage/KIT/CORNER/standby.csv` | the boundary logic's least and most leaky vectors and six fixed ones: the state-table model against ngspice |
| `build/effort/params.csv`, `ring.csv` | g and alpha of every arc and edge with tau and p_inv, and the ring check |
| `build/map/FLAVOUR/KIT/CORNER/boundary.v`, `.stat`, `.proof` | the mapped boundary logic, its cell count and area, its equivalence proof |
| `build/place/FLAVOUR/KIT/CORNER/boundary.spef`, `.sdf`, `.read` | wire parasitics, the SDF, and the net count and wire capacitance once OpenSTA read both cleanly |
| `build/paths/KIT/CORNER/paths.csv`, `stages.csv` | every path's and stage's STA, `report_dcalc` and ngspice delays with error and bound, and the side inputs of stages and load pins that the repair changed |
| `build/paths/FLAVOUR/KIT/CORNER/DESIGN/` | the same for every other timed-path gate: the boundary logic on the plain libraries, and the sample and variants' designs |
| `build/predict/KIT/CORNER.csv`, `CORNER.stages.csv` | the effort model's paths and stages against ngspice |
| `build/sizing/KIT/targets.csv`, `ratios.csv` | the targets of every output, and the unsized netlist's ngspice and effort arrivals at each corner |
| `build/sizing/KIT/targetNroundR.v`, `.csv`, `.gates.csv`; `repairN.v` | a round's sized netlist, its model targets and effort arrivals, its cells; `repair_timing`'s netlist |
| `build/paths/extracted/KIT/CORNER/NAME/` | the paths of every netlist of the drive selection, as for the boundary logic |
| `build/sizing/KIT/summary.arrivals.csv`, `.totals.csv`, `.gates.csv` | what `reports/sizing.md` is written from |
| `lib/effort_params.csv` | the effort parameters of the last full-scope run, the sizer's model with the libraries beside it |
| `build/signoff/NAME/report.json` | the verdict, figures and items of each sign-off configuration |

## Method

### Netlists

Magic reads the kit GDS once a kit and extracts every planned cell flat, with device area and perimeter and coupling capacitance and no resistance. It reads the cell's schematic ports first, so the subcircuit has the schematic's port order and a pin label off its shape still makes a port. Netgen compares each extracted cell with the kit's own schematic, parasitic capacitors left out, and a property error counts as a mismatch. A cell that does not match gets no extracted netlist. The plain flow does not depend on LVS.

### Decks

We run one deck per cell, kit, corner and flavour. The `.control` section sets levels, ramp and load with `alterparam` and `reset`, so the models are read once, and destroys each plot once it is measured. Every output edge has a transient of its own that starts from the DC state before it. Every input edge is the kit's driver waveform, the edge of an inv_1 at fanout 4, scaled to cross the slew thresholds where an ideal ramp of the table slew would, and every library declares it as `normalized_driver_waveform` `inv_1_fo4`. The step is capped at one fortieth of the faster of the input ramp and the expected output edge, not below a twentieth of the slower and never above 0.8 ns. Each grid point has its own window from `templates/windows.tcl`, and an output more than 2% of the supply off its rail at 99% of the window fails the deck.

Each pin runs in every side state under which the output follows it, and the arc holds the slowest state at every grid point with that state's own transition. A probe deck runs every state at the corners and middle of the grid, and a state and output edge runs the rest of the grid only where it is within 0.5% of the slowest at one of those points. A pin whose sense depends on the side state gets a positive_unate and a negative_unate arc, each with its `when`. Grids start at seven slews from 10 ps to 1.5 ns and seven loads from 0.5 fF to the cell's largest load, and are refined where interpolation uses more than three quarters of the 5% or 2 ps bound. Every arc, probe, capacitance, chain, ring, driver waveform and path deck sets gmin to 1e-18 S (`sutau::deck::gmin`), since at ngspice's default of 1e-12 S the conductance, not the devices' leakage, sets the charge of an off series stack's inner nodes before an edge. Decks are cached by the SHA-256 of their text, included files and the ngspice version.

The variants' configurations hold every table of every arc at one point off the grid, the midpoint of the last slew interval and the first load interval, where a slow edge's delay rests most on that charge. `scripts/deck.tcl bench` runs each cell there on the sign-off command's header, and the worst share of the 5% or 2 ps bound among delays and among transitions are the `[[spec]]` rows `slow_edge_delay` and `slow_edge_transition`. In the full-scope run of commit d04f008 the worst delay took 0.37 of the bound (hd nand2_2 A fall at 25 C, 23.42 ps against 24.16 ps) and the worst transition 0.11.

### Capacitance

An inv_1 of the same kit drives the pin through a 0 V source at the grid's middle slew and load, in every side state under which the output follows the pin. Liberty gets the delay-equivalent values: the capacitors that give that inv_1 the pin's 50% delay, reproduced within 1% by one more run. A pin's `rise_capacitance` and `fall_capacitance` are the largest over its side states, and `rise_capacitance_range` and `fall_capacitance_range` give the least and the largest over those states. A pin that switches while the output holds (an unselected mux2i input, or a nor2 input whose partner is high) loads its driver less than the range's least value, so the ranges are no lower bound for a min analysis. OpenSTA and Yosys read the ranges with no message, and the sign-off command's liberty check passes with them. The charge drawn between the slew thresholds and over the full swing is measured from an ideal ramp and through the 0 V source, the two full-swing charges must agree within 3%, and all of them go to `CELL.capacitance.csv`. `SUTAU_CAPACITANCE` (delay, window or full) picks the definition Liberty gets, for `make capstudy`, which builds the extracted flavour with each and compares the interface paths; the delay-equivalent values stay, since the other two put path stages past their bounds (`reports/capacitance.md`, design review B21).

### Leakage

The leakage deck of a cell sets every input vector in turn with `alterparam`, and after each `reset` sets gmin to 1e-18 S and runs an operating point, then again at 1e-19 S; the reset restores the deck's own options, so gmin follows it. The supply current is that of VPWR and VPB, and a vector whose current moves by more than 1% between the two gmins, draws no positive current, or leaves the output off the level of the cell's function fails with the cell and vector named (design review V5). Each vector becomes a `leakage_power` group with its `when`, `related_pg_pin : "VPWR"` and its power in the header's `leakage_power_unit`, and `cell_leakage_power` is the mean over the vectors. The paper's standby model P = n s I_leak VDD takes I_leak per kit and corner as inv_1's mean supply current over its two vectors. The boundary logic's standby power is summed over the mapped netlist's logic values at every one of its 2^17 input vectors, and ngspice runs the whole extracted netlist at the least and most leaky vectors and six fixed ones, each within 5% of the model.

### Chains

Each arc is chained with three stages before the measured one and one after, each stage driving one next stage and h - 1 copies of the same pin, at fanouts 1 to 6 and 8. The copies are one copy behind a 0 V source and a current-controlled source drawing h - 2 times its current. Side inputs stand in the state whose own table is slowest at the chain's slew and load, as in the path decks. tau and p_inv come from the inv_1 chains, g and alpha from each arc's own line through fanouts 1, 2, 4 and 8, and fanouts 3, 5 and 6 carry every reported error. A five-stage inv_1 ring at fanout 1 must have a period within 5% of 10 tau (1 + p_inv).

### Boundary logic

`designs/boundary/boundary.v` models the boundary logic of two pads. A 4:1 mux2i_1 tree picks each pad's data, an xnor2_1 inverts it in test mode and an inv_1 to inv_8 chain drives the pad, and an o22ai_1 and an a21oi_1 make the pad enable from a small decode. Every cell but the decode is a kit-neutral cell with `keep`, which the kit's techmap replaces, and ABC maps the decode with one area script for every library. OpenROAD places each netlist and `sta` writes its SDF.

### Paths

`make paths` exports the worst path to every output and from every input of the boundary logic, at most 20 a kit and corner, with `write_path_spice`, and repairs the decks: our netlists, the SDC load of every output port on the path's nets, the corner's temperature, the driver waveform with the kit's derate, and the slowest allowed side states. Every other cell on a path net, a load pin, gets the side state whose capacitance the Liberty holds for the net's edge, the larger over its states, and each changed side input is counted in `paths.csv`. `designs/boundary/boundary.paths` lists fixed paths that are exported beside the worst ones at every kit and corner: mode[0] through the nand3_1 it enters to both pads. A path is bound at 10%, its first stage at 5% or 2 ps and every later stage at 10% or 4 ps, as `[[spec]]` rows of `signoff/hd.toml` and `signoff/hdll.toml`. The boundary logic on the plain libraries, the sample design and the variants' designs are held to the same bounds by `scripts/paths.tcl check`, and `make paths` fails, naming the library, when a merged library of the scope has no timed-path gate.

## Tests

`tclsh tests/all.tcl` runs the tcltest suites under `tests/`, or the named ones, prints `N passed, N failed` last and exits with 1 on any failure. Inputs we wrote are in `tests/cases/`. The planted faults under `tests/faults/` are patches that `signoff run` applies to a copy of the project, each marked as a deliberate test bug in its first lines.

## Where each figure lives

Figures are in the generated reports under `reports/`, each naming the run it came from. `make reports` copies the first five from `build/`, and the others are written in place. Findings and the one-off runs behind them are in `doc/design_review.rst`.

| report | holds | written by |
|---|---|---|
| `signoff.md` | verdict and last line of every configuration, kit medians, worst arcs on and between grid points, spec figures, open items | `make signoffreport` |
| `effort.md` | tau, p_inv, the ring check and every class's worst held-out error | `make effort` |
| `correlation.md` | every path with STA, dcalc sum, effort model and ngspice, the effort graph per output, error histograms, hd against hdll, the standby comparison, coverage | `make report` |
| `leakage.md` | I_leak per kit and corner, every cell and vector's power and s, hd against hdll, the standby vectors against ngspice | `make report` |
| `cost.md` | ngspice transient time, timepoints and rejected points of every deck | `make cost` |
| `statecheck.md` | the pruned tables against tables of all side states | `make statecheck` |
| `stepcheck.md` | every figure at five grid points against a settled step, with cheaper caps beside | `make stepcheck` |
| `chainstudy.md` | chain lengths against the longer reference chains, and their CPU time | `make chainstudy` |
| `grids.md` | largest loads, grid sizes and interpolation shares before and after the midpoint study (run before the driver waveform, but for buf_2's rows) | `make grids` |
| `capacitance.md` | the pin capacitance definitions against the kit and the charge over swing, with the path figures of each | `make capstudy` |
