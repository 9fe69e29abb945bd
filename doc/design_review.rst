Design review
=============

We record here the findings of the reviews of *Sutau architecture* and
every fault we found while building, one row each, with the fix or the
reason for none and the test or run that covers it. A test is named as
tcltest names it (``deck-2.1`` is in ``tests/deck.test``). Severity is high
where a written table, a gate or the flow would have been wrong, medium
where cost or a figure inside its bound was at stake, and low for a known
bias well inside its bound. The second review and the build findings had no
severity of their own and are graded here on the same scale. Open rows stand
on ``signoff/pending``.

Findings of the design review
-----------------------------

The first review of the plan (*Design review of the architecture*) gave
eleven findings, and the plan was fixed for all of them.

+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| No.  | Severity | Failing case                                                   | Fix, or why none                                     | Test or run                                        |
+======+==========+================================================================+======================================================+====================================================+
| R1   | high     | The plan's worked example put the hdll input ramp at s/0.48,   | The ramp is computed from the header thresholds and  | ``header-4.1``, ``header-4.2``, ``deck-2.1``,      |
|      |          | 1.67 times the 1.25 s that the header gives. hdll a21oi_1 A1   | derate and never typed in (hd s/0.6, hdll 1.25 s).   | ``deck-2.2`` and the arcs check of ``signoff run   |
|      |          | then fell in 125.7 ps at 0.1 ns instead of 107.3 ps.           |                                                      | signoff/hdll_plain.toml``.                         |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| R2   | high     | The path export ramped its sources over slew/0.6, ignoring the | The repair rebuilds every path input over            | ``paths-4.hd`` and ``paths-4.hdll`` (166.7 ps and  |
|      |          | hdll derate of 0.75, so 0.1 ns became 167 ps, not 125 ps.      | slew x derate / (upper - lower) about its 50%        | 125 ps for 0.1 ns). ``make paths`` holds every     |
|      |          | Every first hdll stage was 8 to 19% slow against               | crossing.                                            | first stage to its bound.                          |
|      |          | ``report_dcalc``.                                              |                                                      |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| R3   | high     | Comparing the kits by grid index paired unlike points, as each | The delay ratio is taken at common loads and equal   | ``report-2.2`` to ``report-2.5``: a twin 10%       |
|      |          | load axis ends at the kit's own 1.5 ns load. inv_1 rise read   | 20-80% input times, both tables interpolated.        | slower everywhere reads slower, equal cells equal  |
|      |          | as different, though hdll is slower at every equal point.      |                                                      | and a crossing pair different.                     |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| R4   | high     | Converting the hdll CDL with only w, l and m dropped sa, sb    | The converter keeps m, w, l, mult, sa, sb and sd and | ``netlist-1.1``. The arcs check of ``signoff run   |
|      |          | and sd, which the models' stress terms use. hdll inv_1 at 5 fF | drops only topography, area and perim.               | signoff/hdll_plain.toml``.                         |
|      |          | moved 9 ps on the rise.                                        |                                                      |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| R5   | medium   | Yosys removed the inverter staging as a double inversion and   | Staging, mux and pad-enable stages are kit-neutral   | ``make map`` fails a netlist that lacks a covered  |
|      |          | remapped the mux tree, so no path reached inv_2 to inv_8,      | ``keep`` cells, mapped per kit by techmap. An empty  | cell. ``map-6.2``, ``map-6.3``, ``paths-3.2`` and  |
|      |          | mux2i_1, o22ai_1 or nand3_1. The export wrote an empty deck.   | or stage-less path deck fails.                       | ``paths-3.3``.                                     |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| R6   | medium   | The planned capacitance check used a delay-matched capacitor,  | A second run measures the same charge with an inv_1  | ``capacitance-1.2`` to ``capacitance-1.5``. Every  |
|      |          | which is not the charge the ramp method measures. On hd inv_1  | of the kit driving the pin through a 0 V source, and | capacitance deck runs it, worst -1.35% (``make     |
|      |          | it gave 1.60 fF against 2.056 fF.                              | must agree within 3%.                                | all``, commit 5d426df).                            |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| R7   | high     | A step cap tied to the input ramp is far too coarse where a    | The cap is a fortieth of the faster of the ramp and  | ``deck-3.1`` to ``deck-3.8e``, ``stepcheck-1.2``   |
|      |          | slow input drives a light load. a21oi_1 at 1.5 ns and 0.5 fF   | the expected edge, with a floor of a twentieth of    | and ``stepcheck-1.3``. ``make stepcheck`` at five  |
|      |          | fell in 13.6 ps against 43.3 ps with a settled step.           | the slower and a ceiling of 0.8 ns.                  | points of every grid (finding M4).                 |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| R8   | high     | LVS compared extracted netlists with our plain ones, so the    | LVS compares with the kit's own schematic, no plain  | ``extract-4.1`` to ``extract-4.3``. The faults     |
|      |          | planted inv_1 pull-down fault broke LVS as well. The fault's   | target depends on LVS, and the fault's build remakes | check of ``signoff run signoff/hd_plain.toml``     |
|      |          | build stopped, which the sign-off command counts as no catch.  | only plain hd targets.                               | catches ``inv_1_long_pulldown``.                   |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| R9   | medium   | Library names and map and place paths had no flavour, so the   | The flavour is part of every library name and every  | ``make map`` fails a merged library without a      |
|      |          | plain and extracted hd libraries at 25 C wrote one mapped      | map and place path, and every merged library is      | netlist of its own. ``map-5.2`` and ``map-5.3``.   |
|      |          | netlist under one name.                                        | mapped.                                              |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| R10  | high     | The CI budget did not hold. About 420 ngspice processes each   | Decks include only the FET part of the models, one   | ``models-1.1`` and ``models-1.2`` give the whole   |
|      |          | spent 5.7 s loading the whole ``tt`` section, about 120 CPU    | deck per cell, kit, corner and flavour. ``.ci/run``  | section's figures to the last digit. The budget is |
|      |          | minutes in all.                                                | prints the time of each step.                        | finding V2.                                        |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| R11  | high     | The export tied a21oi_1's side inputs on a B1 path to          | Each stage's side inputs take the slowest state its  | ``paths-7.1`` to ``paths-7.3`` on                  |
|      |          | A1 = A2 = 0, the fastest of three states. ``report_dcalc``     | ``when`` allows at its slew and load, each override  | ``tests/cases/paths/pair.v``. ``paths.csv`` counts |
|      |          | gave 184 ps against 138 ps in ngspice, with the right edge.    | counted, and the edge is checked afterwards.         | the overrides of every path.                       |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+

Cases from the second review
----------------------------

A second review of the plan raised four cases.

+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| No.  | Severity | Failing case                                                   | Fix, or why none                                     | Test or run                                        |
+======+==========+================================================================+======================================================+====================================================+
| S1   | high     | Pin capacitance taken as the full-swing charge over the supply | Liberty gets delay-equivalent values, taken with an  | ``capacitance-3.1`` (the same nand2_1 within 2%)   |
|      |          | includes Miller charge after the 50% point. A hd nand2_1       | inv_1 driver and checked by one more run within 1%.  | and ``capacitance-3.2`` (the full-swing value more |
|      |          | driving four inv_1 inputs was then 13.0% slow on its fall.     | The full-swing charge stays in a CSV.                | than 5% long).                                     |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| S2   | medium   | The effort prediction must add the ``set_load`` of each output | The prediction adds the SDC load of every output     | ``predict-1.1`` and ``predict-1.2`` (a nand2_1     |
|      |          | port to Cout, or the last stage of a loaded output is          | port to the load of its net, as STA does.            | into a 4 fF port by hand, h = 2 and 80 ps) and     |
|      |          | predicted with too small a load.                               |                                                      | ``predict-1.7``.                                   |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| S3   | medium   | Effort chains fitted in another side state than the path decks | Each chain takes, per output edge, the slowest       | ``effort-5.1``, ``effort-5.2`` and ``effort-12.1`` |
|      |          | use would give parameters of another arc.                      | allowed state in the cell's own tables at the        | to ``effort-12.4``. The bias this rule leaves is   |
|      |          |                                                                | chain's slew and load (``side_states``).             | finding B11.                                       |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| S4   | high     | If CI characterises only a sample of the cells, a cell outside | No cell ships until a sign-off run over it has       | ``make manifestcheck`` and ``manifest-4.2``        |
|      |          | the sample could ship without a sign-off run.                  | passed. Since finding M5 the full-scope manifest     | (finding M5).                                      |
|      |          |                                                                | keeps this rule.                                     |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+

Measured after the first landing
--------------------------------

Two findings were measured once the first release had landed.

+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| No.  | Severity | Failing case                                                   | Fix, or why none                                     | Test or run                                        |
+======+==========+================================================================+======================================================+====================================================+
| M1   | high     | The budget assumed 0.15 s a grid point, and the landed decks   | The decks get cheaper and the grids never coarser. A | ``make stepcheck``. The budget is finding V2.      |
|      |          | took about 0.3 s (hd nand2_1, 196 transients in 29.9 s), about | cheaper rule is adopted only within 0.5% or 0.2 ps   |                                                    |
|      |          | 55 minutes of CI on 2 cores against 45.                        | of the settled figure.                               |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M2   | medium   | The plan still let CI characterise a fixed sample once a       | The sampling rule was removed. Finding M5 brought    | ``tests/pending.test``, and ``tests/scopes.test``, |
|      |          | release outgrew the budget, which case S4 showed ships cells   | back a CI scope under the full-scope manifest.       | which checks that each configuration lists the     |
|      |          | that no sign-off run saw.                                      |                                                      | cells its scope builds.                            |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+

Found while building
--------------------

We found these faults while building the flow.

+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| No.  | Severity | Failing case                                                   | Fix, or why none                                     | Test or run                                        |
+======+==========+================================================================+======================================================+====================================================+
| B1   | high     | A transient carrying both input edges started the second from  | Every output edge has a transient of its own that    | ``deck-2.5`` and ``deck-3.9``.                     |
|      |          | charge the first left on inner nodes. hdll a21oi_1 A1 rise at  | starts from the DC state.                            |                                                    |
|      |          | 282 ps and 1.09 fF read 124.9 ps against 129.6 ps from DC.     |                                                      |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B2   | high     | In the hdll GDS the output labels of buf_1 and xnor2_1 lie     | Magic reads each cell's schematic ports              | ``extract-1.3`` and ``extract-5.1``.               |
|      |          | 15 nm off their pin shapes, so Magic made no output port.      | (``readspice``) before it extracts. A cell whose     |                                                    |
|      |          |                                                                | extracted ports differ from the schematic's fails.   |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B3   | high     | The hdll CDL writes M cards of ``nfet_01v8`` and               | The schematic given to Netgen and ``readspice``      | ``extract-3.1``.                                   |
|      |          | ``pfet_01v8_hvt`` while Magic calls the prefixed model         | calls the prefixed models. All 24 cells then match   |                                                    |
|      |          | subcircuits, so every hdll cell failed LVS.                    | uniquely.                                            |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B4   | high     | Seven by seven grids were too coarse between grid points. The  | ``make grids`` refines every grid until each         | ``tests/gridstudy.test``. The arcs check of every  |
|      |          | sign-off run found extracted hd inv_1 A to Y fall 5.2% fast at | midpoint and cell centre uses at most three quarters | ``signoff run`` samples the tables between grid    |
|      |          | 466.5 ps and 15.34 fF at 60 C.                                 | of the bound. The study has not run again since B13. | points.                                            |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B5   | medium   | Magic writes coupling capacitors in another order, nodes       | Our reader sorts the capacitors by their nodes and   | ``extract-1.1a``.                                  |
|      |          | swapped, from run to run, so every extraction changed the      | numbers them afresh, so a ``make`` after a new       |                                                    |
|      |          | cache key of every extracted deck.                             | extraction runs no simulation.                       |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B6   | medium   | ngspice can end a transient a few ulps short of its stop time. | A step under 1e-18 s left at one of the deck's own   | ``spice-5.1a`` to ``spice-5.1e``.                  |
|      |          | A hdll buf_1 deck aborted with 2.93e-24 s left, although none  | stop times is not an error. Any other short step     |                                                    |
|      |          | of 300 nearby stop times and caps failed.                      | still fails the deck.                                |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B7   | medium   | With a window of one ramp, three edges and 0.3 ns, hdll        | The window kept 0.6 ns past the edges, now replaced  | ``deck-3.1`` to ``deck-3.4`` and ``deck-3.10``.    |
|      |          | o22ai_1 stood at 1.73 V after a 10 ps input into 0.5 fF at     | by the settled windows of finding M4.                | The settle check of every deck.                    |
|      |          | 60 C, since its inner stack node charges slowly.               |                                                      |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B8   | high     | The sign-off command takes pin capacitance as charge over      | Open. buf_1 is left out of the extracted hdll        | ``signoff run signoff/hdll.toml`` ends in SIGNOFF  |
|      |          | swing within a factor of 1.35. Extracted hdll buf_1 A fall is  | libraries, and its items stand on                    | OPEN.                                              |
|      |          | 1.742 fF delay-equivalent against 2.367 fF, a factor of 1.359. | ``signoff/pending`` (finding B21).                   |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B9   | medium   | ngspice kept the plot of every transient until the deck ended. | Every deck destroys each plot once it is measured.   | No test. ``make all`` on commit 4bbd8a8 took       |
|      |          | The hd o22ai_1 deck at 60 C took 271 s and 641 MB.             | The same deck then took 107 s and 29 MB, with the    | 54 CPU minutes against 77.                         |
|      |          |                                                                | same libraries byte for byte.                        |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B10  | high     | A chain deck that held every chain of a kit and corner in      | Each chain is a circuit file that the deck sources,  | ``spice-4.7``, ``spice-4.9`` and ``effort-11.1``   |
|      |          | ``.if`` blocks was expanded whole at every reset. The 42 hd    | and the cache key takes in every sourced file. The   | (within 0.03% of separate copies).                 |
|      |          | mux2i_1 chains alone took 3.85 GB to parse.                    | h - 1 dummies are one copy and a controlled source.  |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B11  | low      | The state that the tables pick is not always the slowest in    | None. The rule keeps the chains in the states the    | A one-off run outside make on commit 5be98a5.      |
|      |          | the chain. The chosen state is up to 1.27% faster (hd a21oi_1  | paths run (case S3), and the bias is small against   |                                                    |
|      |          | B1 fall at fanout 8).                                          | the 10% class bound.                                 |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B12  | high     | Yosys's default ``abc -liberty`` script ends in ``&nf``, which | Every library is mapped by                           | ``make map``, ``make defaultmap`` and ``map-9.1``  |
|      |          | fails with status B on a library without a buffer, such as     | ``designs/boundary/decode.abc``, an area script that | to ``map-9.13``.                                   |
|      |          | extracted hdll without buf_1.                                  | needs no buffer. The default script on extracted     |                                                    |
|      |          |                                                                | hdll stays on ``signoff/pending``.                   |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B13  | high     | Decks drove an ideal ramp, so a cell behind a cell is slower   | The arc decks drive the kit's driver waveform        | ``waveform-4.1`` and ``waveform-4.2``.             |
|      |          | than its table at equal 20-80% time. hdll inv_4 into 21.5 fF   | (``make waveforms``), and every sign-off             |                                                    |
|      |          | took 91.9 ps from the ramp and 97.1 ps behind an inv_1.        | configuration declares it.                           |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B14  | high     | OpenSTA keeps the worst slew of all arcs at a pin. Behind      | The export assigns each cell output the slew of the  | No test of the assigned slews. ``make paths``      |
|      |          | xnor2_1 A, ``report_dcalc`` put the next inv_1 at 68.0 ps      | path's own arc (``set_assigned_transition``). The    | holds every stage to its bound.                    |
|      |          | against 49.1 ps in ngspice (hdll, 25 C).                       | path arrival stays STA's own.                        |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B15  | high     | ``write_path_spice`` adds no load for an output port on a net  | The repair gives every output port on any net of a   | No test of a port off the path's end               |
|      |          | that is not the path's end. Paths through the decode's nor2_1  | path deck its SDC load, which brought those paths to | (``paths-7.4`` covers end ports). ``make paths``.  |
|      |          | were up to 14.8% slow in STA (hdll, 25 C).                     | -2.0%.                                               |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B16  | high     | Transition tables took the largest transition over side states | Each grid point takes the state with the slowest     | ``table-1.20`` to ``table-1.25``.                  |
|      |          | apart from the delay. ``report_dcalc`` then put a mux2i_1 at   | delay and that state's own transition                |                                                    |
|      |          | 111.9 ps against 100.2 ps in ngspice.                          | (``sutau::table::slowest_pair``).                    |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B17  | medium   | A stage driven by a cell differs from its table by that cell's | None in the tables. A path's first stage keeps 5% or | ``paths-5.4`` to ``paths-5.9``. Driven stages      |
|      |          | edge shape. hd nand2_1 A fall into 5.8 fF took 95.5 ps behind  | 2 ps, and every later stage, driven by a cell, gets  | reach +7.51% in ``make paths``.                    |
|      |          | the driver waveform and 88.6 ps behind an inv_1.               | 10% or 4 ps.                                         |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B18  | medium   | A PWL input source stopped ngspice with "timestep too small"   | The decks keep one behavioural source, now with the  | ``waveform-2.3``.                                  |
|      |          | at its 20% corner (hd a21oi_1 B1, 0.7775 ns into 1.138 fF). A  | rising edge alone (37.4 s against 42.1 s of CPU on   |                                                    |
|      |          | ramp 0.013% longer ran.                                        | plain hd nand2_1).                                   |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B19  | high     | ``write_path_spice`` writes a source of the declared waveform  | The repair takes the edge from the source's first    | ``paths-4.4`` and ``paths-4.5``.                   |
|      |          | whose first two points stand at one level, so the repair built | and last levels, and a source that stays at one      |                                                    |
|      |          | sources that never moved and the first hdll path deck failed.  | level fails.                                         |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B20  | low      | A chain measures the two edges of an inverting arc in the two  | Open. The fit keeps the bias of each edge's wave,    | ``make chainstudy`` and ``effort-14.1`` to         |
|      |          | waves of its pulse, and the delay depends on the wave. hd      | since no chain with two stages before the measured   | ``effort-14.7``.                                   |
|      |          | nand2_1 B fall at fanout 1 read 46.9 ps or 48.1 ps.            | one stayed within 0.5%.                              |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B21  | high     | The delay-equivalent A fall capacitance of extracted hdll      | None adopted. Only the delay-equivalent value keeps  | ``make capstudy`` and ``capstudy-4.1`` to          |
|      |          | buf_1, 1.742 fF, lies 1.359 times below the command's charge   | every stage in bound (worst +7.51% against +13.98%   | ``capstudy-4.10``.                                 |
|      |          | over swing, past its factor of 1.35.                           | and +16.64%), so buf_1 stays on ``signoff/pending``. |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| B22  | high     | Two changes planted in the package passed every test: the      | The path and stage errors are worked out by hand in  | ``paths-9.1`` to ``paths-9.3``, ``paths-9.5`` and  |
|      |          | stage edge check made to pass always, and the path error       | tests, and both changes are faults of                | ``paths-9.6``. The faults ``paths_edge_always_ok`` |
|      |          | scaled by a tenth (4.3% printed as 0.43%).                     | ``signoff/hd.toml``.                                 | and ``paths_error_tenth``.                         |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+

Review of the second-release plan, and figures measured at that review
----------------------------------------------------------------------

A review of the second-release plan gave V1 to V5, and M3 to M5 were
measured at that review.

+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| No.  | Severity | Failing case                                                   | Fix, or why none                                     | Test or run                                        |
+======+==========+================================================================+======================================================+====================================================+
| V1   | high     | The boundary design names inv_2 to inv_8 and o22ai_1 through   | Every written library maps a design of its own       | ``map-11.1`` to ``map-11.3``, ``map-12.1`` to      |
|      |          | its techmap, so Yosys could not map it onto the hd 25 C        | cells, a sampled one designs/sample/sample.v and a   | ``map-12.6``, ``paths-11.2``, ``paths-11.3`` and   |
|      |          | library cut to the five cells of the CI sample.                | variants' library the variants' design, each with    | ``paths-13.1`` to ``paths-13.4``; M9.              |
|      |          |                                                                | its own timed-path gate.                             |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| V2   | high     | The CI scope missed its budget before the second release's     | The decks get cheaper first: settled windows, pruned | ``make stepcheck``, ``make statecheck`` and        |
|      |          | parts joined it. The first release took 2943 s of clean-clone  | states, a one-edge source, shorter chains, and       | ``spice-6.17`` to ``spice-6.22``. ``SCOPE=full``   |
|      |          | CI on two cores.                                               | ``alter`` where a ``reset`` cost 9 ms a transient on | clean-clone CI of commit e48dd92 on two cores took |
|      |          |                                                                | hd nand2_1 and 17 ms on hdll o22ai_1.                | 1971 s and 2135 s against 2100 s (``simulate`` 965 |
|      |          |                                                                |                                                      | and 1004 s, ``effort`` 517 and 547 s, ``paths``    |
|      |          |                                                                |                                                      | 114 and 140 s, ``test`` 102 and 103 s, ``signoff`` |
|      |          |                                                                |                                                      | 188 and 257 s), so ``sutau:ci:budget`` stands on   |
|      |          |                                                                |                                                      | ``signoff/pending``. ``make check SCOPE=full`` of  |
|      |          |                                                                |                                                      | commit 81cff5e took 782 s on eight cores           |
|      |          |                                                                |                                                      | (``simulate`` 333 s, ``effort`` 161 s, ``paths``   |
|      |          |                                                                |                                                      | 61 s, ``test`` 68 s, ``signoff`` 131 s).           |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| V3   | high     | The variants do not keep their _1 cell's effort parameters. At | Every variant gets its own g and alpha from its own  | ``tests/drives.test``. Every class bound held at   |
|      |          | equal h hd mux2i_2 A0 rise is 1.27 times mux2i_1, and mux2i_4  | chains, and the effort report compares it with the   | both corners in the full-scope run of commit       |
|      |          | S capacitance is 0.60 x 4 of the _1 value.                     | paper's assumption.                                  | cc229fe (worst -3.99%, hdll nor2_4 B fall at 25 C; |
|      |          |                                                                |                                                      | -3.87% at 60 C), and ``reports/effort.md`` gives   |
|      |          |                                                                |                                                      | the comparison at both corners.                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| V4   | high     | The effort model is optimistic by up to 2.5% on some outputs   | Targets less each output's model error where the     | ``sizing-3.1.1`` to ``sizing-3.6``,                |
|      |          | (hd ie, 237.0 against 243.2 ps at 25 C), so an output sized to | model is optimistic, at most three rounds tightened  | ``sizing-4.4``, ``sizing-7.1`` to ``sizing-7.6``   |
|      |          | meet its target in the model misses it in ngspice.             | by the miss in STA or ngspice. CI sizes hd and       | and ``scopes-7.1`` to ``scopes-7.3``. In the       |
|      |          |                                                                | checks 25 C, and a pick outside the CI list fails    | full-scope run of commit d04f008 every hd target   |
|      |          |                                                                | with the cell named. M16 to M19 below.               | was met within its three rounds; hdll target 2 of  |
|      |          |                                                                |                                                      | ie (STA 210.08 against 206.2 ps at 25 C) and       |
|      |          |                                                                |                                                      | target 3 of pad_oe[0] were missed at both corners  |
|      |          |                                                                |                                                      | and stand on ``signoff/pending``.                  |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| V5   | high     | At ngspice's default gmin of 1e-12 S, 1.80 of hd inv_1's       | Leakage decks run each vector at gmin 1e-18 and at   | ``leakage-3.2`` to ``leakage-3.4`` and             |
|      |          | 1.92 pA with A low is gmin times 1.8 V, so the junction floor  | 1e-19 and fail past 1%. Every sign-off configuration | ``leakage-5.1``. A copy of ``signoff/hd.toml``     |
|      |          | dominates the off current.                                     | declares that gmin in ``[spice] options``, and the   | reading the committed ``lib/`` samples with        |
|      |          |                                                                | six 'tool:' rows of nand3_1, nand3_2 and nand3_4 go. | ``[spice] options = "gmin=1e-18"`` passed 566 of   |
|      |          |                                                                |                                                      | 566 items of ``signoff run ... --only arcs``. In   |
|      |          |                                                                |                                                      | that run nand3_1 !A&!B&!C at 25 C read "Liberty    |
|      |          |                                                                |                                                      | gives 0.0101 pW; all sources in ngspice give       |
|      |          |                                                                |                                                      | 0.01017 pW at the configured gmin and 0.01371 pW   |
|      |          |                                                                |                                                      | at 1e-15". ``configurations-2.1`` to               |
|      |          |                                                                |                                                      | ``configurations-2.11`` (each configuration's gmin |
|      |          |                                                                |                                                      | against the package's).                            |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M3   | high     | The written Liberty declared no driver waveform, though its    | Every library declares                               | ``liberty-6.1``, ``liberty-6.2``, ``liberty-7.hd`` |
|      |          | tables were measured behind the kit's driver waveform and the  | ``normalized_driver_waveform`` ``inv_1_fo4`` at its  | and ``liberty-7.hdll``. The liberty check of every |
|      |          | kits' libraries declare a linear ramp.                         | table slews, and every input pin names it.           | ``signoff run`` (80 of 80 items in hd).            |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M4   | medium   | Every arc transient kept 0.6 ns past its edges under the step  | ``make windows`` sets each grid point's window from  | ``make stepcheck`` at five points of every grid,   |
|      |          | cap. On plain hd nand2_1 at 25 C a window 0.55 ns shorter ran  | the measured settle time, with a tenth and 10 ps to  | 4680 figures, the closest +0.359% (commit          |
|      |          | 27% faster with the same measurements.                         | spare.                                               | bfd9f75).                                          |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M5   | high     | M2's rule that CI samples nothing cannot hold. The first       | CI builds a fixed scope and fails when a full-scope  | ``make manifestcheck``, ``manifest-4.2`` to        |
|      |          | release alone took 3647 s of clean-clone CI on two cores at    | deck outside it differs from the manifest of the     | ``manifest-4.4`` and ``tests/scopes.test``.        |
|      |          | review.                                                        | last full-scope sign-off.                            |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+

Review of the leakage, scopes and capacitance landings
------------------------------------------------------

A review of commit b57fe38 ran a clean-clone ``.ci/run`` on two cores in
1764 s and gave M6 to M12.

+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| No.  | Severity | Failing case                                                   | Fix, or why none                                     | Test or run                                        |
+======+==========+================================================================+======================================================+====================================================+
| M6   | high     | The six 'tool:' rows of nand3_1, nand3_2 and nand3_4 leakage   | Every configuration declares the leakage decks'      | ``configurations-2.1`` to ``configurations-2.11``. |
|      |          | with all inputs low blamed the command's gmin floor, though    | gmin, 1e-18, and the rows go (V5).                   | ``signoff run --only arcs`` of all six             |
|      |          | ``[spice] options`` reaches every simulation of the command.   |                                                      | configurations passed every item, hd nand3_1       |
|      |          |                                                                |                                                      | !A&!B&!C 0.0101 pW against 0.01017 pW in ngspice.  |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M7   | medium   | ngspice's notes on stderr split a printed value in a shared    | Each run keeps stdout and stderr apart, values come  | ``spice-10.1`` to ``spice-10.7`` (a stand-in       |
|      |          | log ("lp6a = 7.6Note: Starting dynamic gmin stepping" ...      | from stdout alone and both are scanned for errors.   | ngspice that interleaves the two streams).         |
|      |          | "32783e-17"), which stopped a leakage deck.                    |                                                      |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M8   | high     | In a random draw of 64 paths an hd nand3_1 first stage read    | Every load pin on a path net takes the side state    | ``paths-14.1`` to ``paths-14.9``, ``paths-15.1``   |
|      |          | +5.007% against its 5% bound, because ``write_path_spice``     | whose capacitance the Liberty holds, each change     | to ``paths-15.6``, ``report-5.1`` to               |
|      |          | tied its load xnor2_1 B pins in their lighter side state.      | counted. The capacitance CSV gives every state, the  | ``report-5.5``, ``liberty-3.13`` to                |
|      |          |                                                                | correlation report the spread, and the Liberty the   | ``liberty-3.17``, ``liberty-5.6`` and              |
|      |          |                                                                | capacitance ranges. mode[0] through the nand3_1 C    | ``liberty-5.7``. The fixed stage at hd 25 C reads  |
|      |          |                                                                | input is a fixed path.                               | 148.09 ps in STA against 144.78 ps in ngspice,     |
|      |          |                                                                |                                                      | +2.29% (make paths, commit 74e2d3e).               |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M9   | high     | The drive variants' libraries mapped no design and had no      | The variants' design, one stage of each variant, is  | ``design-1.1`` to ``design-3.2``, ``map-12.1`` to  |
|      |          | timed-path gate, an accuracy gate standing on the pending      | mapped with the first release's library, proved,     | ``map-12.6``, ``paths-12.1`` to ``paths-12.7``,    |
|      |          | list; a spec row at a locked corner with no library gives no   | placed and path-timed in both scopes. ``make paths`` | ``paths-13.1`` to ``paths-13.4``,                  |
|      |          | value.                                                         | fails on a merged library without a gate, and ``make | ``signoff_report-6.1`` to ``signoff_report-6.14``, |
|      |          |                                                                | speccorners`` on a locked corner without a library   | ``scopes-4.1-ci`` to ``scopes-4.3``.               |
|      |          |                                                                | in a configuration with spec rows.                   |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M10  | high     | With hdll buf_1 left out (B21), the extracted hdll libraries   | buf_2 is a first-release cell of both kits in every  | ``scopes-2.5``, ``cells-3.1``, ``cells-3.2``,      |
|      |          | held no buffer, so Yosys's default script stopped with "ABC    | flavour and corner. Its hdll A fall capacitance is   | ``map-9.2`` and ``make defaultmap`` (hdll 25 C and |
|      |          | failed with status B".                                         | 1.551 fF against 2.055 fF of charge over swing, a    | 60 C map and are timed); the capacitance items of  |
|      |          |                                                                | factor of 1.325 (1.320 at 60 C), inside the          | ``signoff run signoff/hdll.toml``.                 |
|      |          |                                                                | command's 1.35.                                      |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M11  | medium   | Two planted changes passed every test: the I_leak rise check   | Each rise check (I_leak, tau, p_inv) is tested with  | ``leakage-6.10``, ``effort-9.7`` to                |
|      |          | taken as ``>=``, and ``spec`` dropped from the accuracy-gate   | equal values at both corners, and every spec row of  | ``effort-9.9``, ``pending-1.3`` to                 |
|      |          | keys.                                                          | every configuration must be a gate.                  | ``pending-1.5``; each planted change makes its     |
|      |          |                                                                |                                                      | tests fail.                                        |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M12  | low      | ``make`` alone printed the scopes' cell lists and built        | ``all`` is the default goal.                         | ``scopes-3.1`` and ``scopes-3.2``.                 |
|      |          | nothing, since ``scopecells`` was the first target.            |                                                      |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+


Building the drive variants' second corner and flavour
-------------------------------------------------------

These were found while the variants were built at 60 C and in the plain
flavour.

+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| No.  | Severity | Failing case                                                   | Fix, or why none                                     | Test or run                                        |
+======+==========+================================================================+======================================================+====================================================+
| M13  | medium   | A grid study for every variant at 60 C and in the plain        | Every corner of the extracted flavour but 25 C       | ``gridstudy-6.1``, ``gridstudy-6.3``,              |
|      |          | flavour would cost as much again as the 25 C studies, and the  | starts from the 25 C grid and keeps it where every   | ``gridstudy-7.1`` to ``gridstudy-7.7``,            |
|      |          | first o22ai_4 study failed after 4056 transients, when two     | midpoint at the new corner lies within three         | ``scopes-6.1`` and ``scopes-6.2``; the runs are    |
|      |          | make runs of it wrote one run folder at once.                  | quarters of the bound, the rule of the 125 C plan; a | below the table and in ``reports/grids.md``.       |
|      |          |                                                                | miss is studied from seven by seven. Studies count   |                                                    |
|      |          |                                                                | their transients and CPU, and STUDY_FLAVOURS and     |                                                    |
|      |          |                                                                | STUDY_CORNERS narrow make grids, so one study runs   |                                                    |
|      |          |                                                                | once.                                                |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M14  | medium   | The same start tried on the plain flavour missed in 14 of 27   | The plain flavour takes no start and is studied from | ``scopes-6.1``; the runs are below the table.      |
|      |          | variants (shares 0.761 to 1.211), and where it held, the grid  | seven by seven, like the first release's plain       |                                                    |
|      |          | ended at the extracted cell's largest load, up to 21% below    | cells.                                               |                                                    |
|      |          | the plain cell's (hdll mux2i_2, 89.71 against 108.2 fF).       |                                                      |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M15  | medium   | Once the variants' path bounds are [[spec]] rows, the CI       | CI builds its three hd variants at 25 C and 60 C, so | ``scopes-2.3``, ``scopes-4.2``,                    |
|      |          | scope's variants configuration names 60 C, which CI did not    | the configuration runs whole in both scopes (design  | ``signoff_report-6.14`` and ``make speccorners``.  |
|      |          | build.                                                         | review W2).                                          |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+

The runs behind M13 and M14 were make grids and make windows with
STUDY_CELLS, STUDY_FLAVOURS and STUDY_CORNERS, on commits 1633dd0 to
8622b01. o22ai_4 was studied at 25 C in both kits: hd in 3 rounds to 9 x
9 (6936 transients, 2296 CPU seconds), hdll in 2 rounds to 8 x 7 (4680
transients, 1746 s). At 60 C all 27 extracted variants kept their 25 C
grid, with largest shares of 0.445 to 0.738 and no study round, in 70038
transients and 18042 s. The 28 plain variants were studied from seven by
seven in 2 or 3 rounds, in 113018 transients and 22592 s, the 14 starts
that missed included. The kept 60 C grids end within 4% of each cell's
own largest load at 60 C.


Building the drive selection
----------------------------

These were found while the drive selection was built and run.

+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| No.  | Severity | Failing case                                                   | Fix, or why none                                     | Test or run                                        |
+======+==========+================================================================+======================================================+====================================================+
| M16  | high     | On the unsized netlist the model is pessimistic on the pad     | The unsized netlist's error is taken only where the  | The full-scope run of commit 950db1d: no first     |
|      |          | outputs, since the staging chain drives the pad from inv_1: hd | model is optimistic there; elsewhere the model's     | round misses by more than 10.0 ps.                 |
|      |          | pad_out[1] 1264.6 ps in the model against 1043.0 ps in ngspice | target is the target itself. The targets' fastest    |                                                    |
|      |          | at 25 C. Sizing to the target less that error loosened the     | arrival is in the same terms.                        |                                                    |
|      |          | model's target by 21%, and in a trial run the second and third |                                                      |                                                    |
|      |          | targets missed in ngspice by up to 82 ps.                      |                                                      |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M17  | medium   | Targets three quarters of the way to each output's own fastest | Targets lie between the unsized arrival and the      | ``sizing-3.5`` and ``sizing-3.6``; every first     |
|      |          | could not all be met at once, because the decode gates are     | arrival with every output fastest together (the      | round of the full-scope run was sized.             |
|      |          | shared: the hdll sizer stopped at 553.5 ps on pad_oe[1] at 60  | least sum of each output's arrival over its unsized  |                                                    |
|      |          | C against 550.0 ps.                                            | one); each output's fastest alone is given beside    |                                                    |
|      |          |                                                                | it.                                                  |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M18  | medium   | Tightening a missed output's target by its miss changed        | A later round sizes a missed output to the effort    | The full-scope run: hd target 2 met in round 2,    |
|      |          | nothing where the model already had slack there: hd target 2   | arrival the round before reached, or its model       | hdll targets 2 and 3 in round 2.                   |
|      |          | gave the same netlist in rounds 1 and 2, pad_oe[0] STA 584.0   | target where that was less, less the miss. A         |                                                    |
|      |          | against 577.2 ps each time.                                    | tightened round that no sizing meets keeps the round |                                                    |
|      |          |                                                                | before.                                              |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M19  | high     | The sized netlists put stages into a region where report_dcalc | Not fixed. The path flow's bounds stay gates of the  | ``sizing-7.1`` to ``sizing-7.5``. In the           |
|      |          | is slow against ngspice past the stage bound. Where the sizer  | boundary logic as mapped and of the sample and       | full-scope run of commit d04f008 the rows          |
|      |          | gives pad0_gate a21oi_2 (hd) or a21oi_4 (hdll) with a 200 to   | variants' designs. Every netlist of the drive        | ``sutau:sizing:bounds:...`` are those of hdll      |
|      |          | 283 ps input on a 5 fF load, the inv_2 after it (A fall to Y   | selection with a path or stage past them stands on   | target 3 round 3 at both corners (pad0_drive_x1    |
|      |          | rise) is 8.47 ps slow against ngspice's 79.83 ps in hd, past   | ``signoff/pending`` with its figures, and a wrong    | 9.92 ps slow, past 8.72 ps, at 25 C).              |
|      |          | 7.98 ps (10.6%), and 6.99 ps in hdll, past 6.93 ps. No path    | edge fails.                                          |                                                    |
|      |          | misses its 10% bound.                                          |                                                      |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M20  | low      | In OpenROAD 26Q2 read_sdc after estimate_parasitics drops the  | ``scripts/repair.tcl`` estimates the parasitics      | ``repair-1.4`` and ``repair-1.5``.                 |
|      |          | parasitics, so repair_timing saw no wire: the hd unsized       | again after the SDC, and checks after the repair     |                                                    |
|      |          | arrival at ie was 211.6 ps instead of 261.2 ps.                | that no instance or connection changed.              |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M21  | low      | With the drive selection's rules the Makefile took 8 to 9 s to | signoff/pending is read once and each kit's built    | The scope listings (``make scopecells``,           |
|      |          | parse, since every merged cell list ran sed on                 | cells worked out once; a make call parses in 0.2 s.  | ``scopegates``, ``scopesizing``) were the same     |
|      |          | signoff/pending; make check calls make twenty times.           |                                                      | before and after in both scopes.                   |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+
| M22  | high     | At ngspice's default gmin of 1e-12 S, the tables put hd        | Every deck sets 1e-18 S.                             | deck-12.1 to deck-12.8, slow_edge spec rows.       |
|      |          | xnor2_4 B fall at 1.288 ns and 0.967 fF 6.5% under a run at    |                                                      |                                                    |
|      |          | 1e-18 S.                                                       |                                                      |                                                    |
+------+----------+----------------------------------------------------------------+------------------------------------------------------+----------------------------------------------------+

The runs behind M16 to M18 were make sizing in clones of commits 9be1c62
to 741e186 on the build of commit 9ab626c, and the full-scope run of
commit 950db1d (make check SCOPE=full). reports/sizing.md gives that
run's figures.
