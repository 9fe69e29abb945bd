Design review
=============

We keep here the eleven findings of the design review of the plan (*Design
review of the architecture*), each with the fix it led to in *Sutau
architecture* and the test or run that now covers it. Every finding is
covered by a test or a run named beside it. The second table holds four
cases from a second review of the plan and what we did about each, the
third what we found while building, and the fourth the findings of the
review of the second-release plan that the work so far covers; the others
join it with the parts they concern.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - No.
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
   * - R1
     - high
     - The worked example in the plan put the hdll input ramp at s/0.48, which
       is 1.67 times the 1.25 s that the header gives. With it, hdll a21oi_1
       A1 fell in 125.7 ps at 0.1 ns instead of 107.3 ps.
     - The ramp is computed from the header thresholds and derate and never
       typed in (hd s/0.6, hdll 1.25 s).
     - ``tests/header.test`` holds the hand calculation (a 0.3 ns table slew
       is a 0.5 ns ramp in hd and 0.375 ns in hdll), and ``tests/deck.test``
       checks the ramp written into the decks of both kits. The arcs check of
       ``signoff run signoff/hdll_plain.toml`` simulates every arc and edge
       of hdll at one grid point and one point between, with hdll's derate.
   * - R2
     - high
     - The path export ramps its sources over slew/0.6 and ignores the 0.75
       derate of hdll. A 0.1 ns transition became a 167 ps ramp instead of
       125 ps, and the first stage of every hdll path was 8 to 19% slow
       against ``report_dcalc``.
     - Every ramp in an exported path deck is rescaled to slew x derate /
       (upper - lower) about its 50% crossing.
     - Covered. The repair rebuilds every path's input as the kit's driver
       waveform over slew x derate / (upper - lower), and
       ``tests/paths.test`` (case 4) finds a 125 ps ramp in hdll and
       166.7 ps in hd for 0.1 ns, with the 20% and 80% crossings 75 ps and
       100 ps apart. The first stage of every hdll path is compared with
       ``report_dcalc`` under the stage bound in ``make paths``.
   * - R3
     - high
     - Comparing the kits by grid index pairs unlike points, because each load
       axis ends at the kit's own 1.5 ns load and equal table slews are edges
       25% apart. inv_1 rise read as different, although hdll is slower at
       every equal physical point.
     - The delay ratio is taken at common loads in pF inside both ranges and
       at the same 20-80% input time, interpolated in both tables.
     - Covered. ``reports/correlation.md`` compares every twin arc at 20-80%
       input times and loads inside both grids, both tables interpolated,
       and ``tests/report.test`` (cases 2.2 to 2.5) gives a twin 10% slower
       at every physical point on other grids and derates "slower", equal
       cells "equal", the same cells read with the wrong derate "slower"
       and a crossing pair "different".
   * - R4
     - high
     - Converting the hdll CDL with only w, l and m dropped sa, sb and sd,
       which the stress terms of the models use. hdll inv_1 at 5 fF moved by
       4 ps on the fall and 9 ps on the rise, enough to fail the plain arcs.
     - The converter keeps m, w, l, mult, sa, sb and sd and drops only
       topography, area and perim.
     - ``tests/netlist.test`` converts a CDL case and keeps sa, sb and sd.
       The arcs check of ``signoff run signoff/hdll_plain.toml``.
   * - R5
     - medium
     - Yosys removed the inverter staging as a double inversion and mapped the
       mux tree onto four small cells, so no path reached inv_2 to inv_8,
       mux2i_1, o22ai_1 or nand3_1. The path export then wrote an empty deck
       without an error.
     - Staging and mux2i stages are kit-neutral cells with ``keep``, mapped
       per kit by techmap, and ABC maps only the decode. An empty path deck or
       one without a stage fails.
     - Covered. The staging chains, the mux tree, the XNOR data flip and the
       O22AI and A21OI pad enable are kit-neutral cells (``SUTAU_INV8``,
       ``SUTAU_MUX2I`` and others in ``designs/boundary/``) with ``keep``,
       mapped to each kit's cells by ``designs/boundary/techmap.v``, and ABC
       maps the decode alone. ``make map`` fails unless every mapped netlist
       holds inv_1 to inv_8, nand2_1, nor2_1, nand3_1, o22ai_1, a21oi_1,
       mux2i_1 and xnor2_1 and only cells of its library, and
       ``tests/map.test`` removes nor2_1 and mux2i_1 from a library in turn
       and expects each to be named. A path deck that is empty or holds no
       cell stage fails (``tests/paths.test``, cases 3.2 and 3.3).
   * - R6
     - medium
     - The planned check of input capacitance used a delay-matched capacitor,
       which is not the charge the ramp method measures. On hd inv_1 it gave
       1.60 and 1.85 fF against 2.056 fF, so agreement within 3% could not
       hold.
     - The second simulation measures the same charge with another stimulus,
       an inv_1 of the same kit driving the pin through a 0 V source.
     - Covered. Every capacitance deck runs it for every pin in every side
       state: an inv_1 of the same kit drives the pin through a 0 V source,
       and its charge over each edge must lie within 3% of the ideal ramp's,
       or the cell gets no Liberty. Over all twelve cells, both kits and all
       three flavour and corner sets, the worst agreement is -1.35% (hd
       o22ai_1 A1 rise, extracted, 60 C; ``make all`` on commit 5d426df).
       ``tests/capacitance.test`` holds the cases just past 3% both ways and
       one edge's charge doubled.
   * - R7
     - high
     - A step cap tied to the input ramp is far too coarse where a slow input
       drives a light load. a21oi_1 at 1.5 ns and 0.5 fF fell in 13.6 ps
       against 43.3 ps with a settled step.
     - The step is capped at one fortieth of the faster of the input ramp and
       the expected output edge. We add a floor of a twentieth of the slower
       of the two, which cut the capped steps of an hd inv_8 grid about
       eightfold and kept every step benchmark figure within its bound, and
       a ceiling of 0.8 ns.
     - Covered. ``tests/deck.test`` checks the cap against hand figures,
       just inside and just past the twentieth floor both ways and at the
       0.8 ns ceiling (cases 3.1 to 3.8e). ``make stepcheck`` runs every
       twin of both kits at 60 C on extracted netlists at the plan's two
       opposite grid corners, at the other two corners and at the middle
       point, and halves the cap until the figures settle
       (``reports/stepcheck.md``). Every figure of the product cap of all 24
       cells lies within 0.5% or 0.2 ps of the settled value at all five
       points. The closest to the bound is the hd a21oi_1 fall transition at
       the middle of the grid, +0.27% (+0.18 ps). Before the 0.8 ns ceiling
       the a21oi_1 fall transition missed by +0.51% (hd) and +0.54% (hdll) at
       the slowest slew and largest load. ``tests/stepcheck.test`` holds the
       cases just past both limits. The step benchmark does not cover chain
       decks. Halving the step of the hd inv_1, a21oi_1 and mux2i_1 chain
       decks at 60 C moved no stage delay by more than 0.13% (0.10 ps,
       a21oi_1 A2 fall at fanout 1), in a one-off run outside make on the
       decks of commit f99d1a1.
   * - R8
     - high
     - LVS compared extracted netlists with our plain ones, so the planted
       doubling of the inv_1 pull-down length broke LVS as well. The fault's
       build stopped, and the sign-off command counts a failed build as no
       catch.
     - LVS compares with the kit's own schematic, the plain flow does not
       depend on LVS, and the fault's build remakes only the plain hd
       targets.
     - Covered. ``scripts/lvs.tcl`` compares each extracted cell with the
       kit's own schematic and writes
       ``build/netlists/extracted/KIT/sky130_fd_sc_KIT__CELL.spice`` only on a
       match, property errors included, and no plain target depends
       on it. ``tests/extract.test`` has a matching pair, a width outside the
       kit tolerance and a gate on the wrong net (cases 4.1 to 4.3). The
       planted inv_1 pull-down fault rebuilds only plain hd targets, and
       ``signoff run signoff/hd_plain.toml`` reports it caught on every
       ``make check``.
   * - R9
     - medium
     - Library names and map and place paths had no flavour, so the plain and
       extracted hd libraries at 25 C wrote the same mapped netlist under the
       same library name. The plain libraries were never mapped.
     - The flavour is part of every library name and every map and place
       path, and every merged library is mapped.
     - Covered. Library names and build paths carry the flavour
       (``sutau_plain_sky130_fd_sc_hd__tt_025C_1v80``,
       ``build/map/plain/hd/tt_025C_1v80/boundary.v``), and all six merged
       libraries are mapped and placed. ``make map`` fails when a merged
       library under ``build/lib`` has no mapped netlist of its own made only
       of its cells, and ``tests/map.test`` (cases 5.2 and 5.3) holds a
       library without one and one whose only netlist is another flavour's.
   * - R10
     - high
     - The CI budget did not hold. About 420 ngspice processes each spent
       5.7 s loading the whole ``tt`` section, which with the midpoint checks
       came to about 120 CPU minutes, or 60 to 75 minutes on 2 cores.
     - Decks include only the FET part of the combined models, with one deck
       per cell, kit, corner and flavour and one chain deck and one path deck
       per kit and corner. The grid study runs outside CI, and ``.ci/run``
       prints the time of each target.
     - Covered for the first release and the effort model.
       ``tests/models.test`` compares one inv_1 deck per kit with the whole
       ``tt`` section to the last printed digit, and there is one deck per
       cell, kit, corner and flavour. The chains have one deck per cell, kit
       and corner rather than one per kit and corner (finding B10).
       ``.ci/run`` prints the time of each step: from a clean clone of commit
       d6eeb6f under ``taskset -c 0,1`` it took 2280 s, of which ``make
       simulate`` 1389 s, ``make effort`` 617 s, ``make signoff`` 208 s and
       ``make test`` 40 s. Findings B9 and B10 and the capacitance decks,
       which build only the driven copy of the pin in hand, brought it there
       from 3210 s. Since the arc decks drive the kit's driver waveform
       (finding B13) and the path decks run, the budget does not hold: the
       clean clone of commit ce7a61e took 3158 s (``make simulate`` 2133 s,
       ``make effort`` 651 s, ``make paths`` 79 s), and with one shared
       waveform source a deck that of commit 06bd379 took 2911 s
       (``make simulate`` 1869 s), inside the brief's 60 minutes, and
       ``sutau:ci:budget`` stood on ``signoff/pending``. With the cheaper
       decks of finding V2 three clean clones of the same code took 2019 s,
       2125 s and 2146 s (``make simulate`` 1172 to 1201 s, ``make effort``
       438 to 514 s), inside the 45 minutes; the row stays for the 2100 s
       set for the cheaper decks (finding V2).
   * - R11
     - high
     - The path export tied the a21oi_1 side inputs of a B1 path to
       A1 = A2 = 0, the fastest of three states, while the Liberty holds the
       slowest. ``report_dcalc`` gave 184 ps against 138 ps in ngspice, and
       the edge was right, so an edge check alone would not catch it.
     - Every stage's side inputs are set to the slowest state its ``when``
       allows at the stage's slew and load, each override is counted, and the
       edge is checked afterwards.
     - Covered. ``tests/paths.test`` (cases 7.1 and 7.2) exports a path
       through a21oi_1 B1 from ``tests/cases/paths/pair.v``, finds the state
       whose table is slowest in the deck (not A1 = A2 = 0), and the stage
       within the stage bound of ``report_dcalc``; case 7.3 checks every
       edge of an xnor2_1 path in ngspice. ``paths.csv`` counts the
       overrides of every path.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Case
     - What we did
   * - S1
     - The pin capacitance we first wrote was the full-swing charge over a
       rail-to-rail ramp divided by the supply. It includes Miller charge
       after the 50% point, which does not move the delay, so STA stage
       delays read long against ngspice, and only path correlation would
       have shown it.
     - Fixed. A hd nand2_1 driving four inv_1 inputs was 13.0% slow on its
       fall with a capacitor of the full-swing value (``tests/capacitance.test``,
       case 3.2). Liberty now gets delay-equivalent rise and fall values,
       taken with an inv_1 driver and checked by one more run at that value
       (within 1%). The same nand2_1 is then within 0.6% on both edges
       (case 3.1). The full-swing charge stays in a CSV beside each cell's
       Liberty.
   * - S2
     - The effort prediction must add the ``set_load`` of each output port in
       the SDC to Cout, or the last stage of a loaded output is predicted with
       too small a load.
     - Covered. The prediction adds the SDC load of every output port, as
       STA has it, to the load of the net the port is on, and
       ``tests/predict.test`` (cases 1.1 and 1.2) predicts a nand2_1 driving
       a 4 fF port by hand: h = 2, 80 ps.
   * - S3
     - Effort chains fitted in another side state than the path decks use
       would give parameters for a different arc from the one simulated.
     - Fixed. For every arc and fanout the chain deck looks up each allowed
       state's own tables at the chain's estimated slew and load and puts
       the side inputs in the slowest state for each output edge, so an arc
       whose rise and fall pick different states gets two chains (hd
       o22ai_1 A1 and A2, mux2i_1 A0 and A1). The fit takes the slower of
       them for each edge and fanout, and the parameter table names the
       states it used (``side_states``).
   * - S4
     - If CI ever characterises only a sample of the cells, a cell outside the
       sample could ship without a sign-off run.
     - Rule adopted. No cell ships until a full sign-off run over every
       shipped cell has passed, and until then it stays out of the library
       and on ``signoff/pending``. Today CI characterises and signs off every
       built cell, so nothing is sampled.

.. list-table:: Found while building
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Case
     - What we did
   * - B1
     - A transient that carried both input edges started the second edge
       from the charge that the first left on inner nodes. hdll a21oi_1 A1
       rise at 282 ps and 1.09 fF read 124.9 ps, while ``signoff run
       signoff/hdll_plain.toml`` simulated 129.6 ps from the DC state.
     - Fixed. Every output edge has a transient of its own that starts from
       the DC state before it. Our table then reads 129.7 ps at that point.
       ``tests/deck.test`` checks that the input rises in the first transient
       of a point and falls in the second (case 2.5), and that every
       transient stops before the pin's other edge (case 3.9).
   * - B2
     - In the hdll GDS the output labels of buf_1 (X) and xnor2_1 (Y) lie
       15 nm left of their pin shapes. Magic then names the net but makes no
       port of it, so the extracted subcircuit had no output port.
     - Fixed. Magic reads each cell's schematic ports (``readspice``) before
       it extracts, which makes those labels ports and sets the schematic's
       port order. Our reader fails a cell whose extracted ports differ from
       the schematic's (``tests/extract.test``, case 1.3).
   * - B3
     - The hdll CDL writes transistors as M cards of ``nfet_01v8`` and
       ``pfet_01v8_hvt``, while Magic calls the ``sky130_fd_pr__`` model
       subcircuits. Netgen took them for different device classes, and every
       hdll cell failed LVS.
     - Fixed. The schematic handed to Netgen and to ``readspice`` turns each
       M card into a call of the prefixed model and leaves nodes and
       parameters as they are (``tests/extract.test``, case 3.1). All 24
       cells then match uniquely.
   * - B4
     - Seven by seven grids are too coarse between grid points. On the
       extracted hd inv_1 at 60 C the sign-off command found the A to Y fall
       delay 5.2% fast at 466.5 ps and 15.34 fF, and the first round of the
       midpoint study found cell centres at 1.83 times the 5% or 2 ps bound
       on that cell, and at 3.05 times on the plain hd inv_1 at 25 C.
     - Fixed. ``make grids`` refines the grid of every twin in every flavour
       and corner until every midpoint and cell centre of every table uses at most three
       quarters of the bound, for at most four rounds and fifteen points an
       axis (``reports/grids.md`` gives the share before and after for every
       cell, flavour and corner). ``tests/gridstudy.test`` checks the
       interpolation off the grid and in the last interval, and the splitting
       rule both ways round. Of the 72 studies, 50 ran with the step cap
       before its twentieth floor and 22 with the floor in place; on
       full grids of hd a21oi_1 and hd inv_8 at 60 C and hdll xnor2_1 at
       25 C the two caps agree within 0.38% or 0.07 ps. The study has not
       been run again since the decks moved to the driver waveform (finding
       B13), and the sign-off runs check the tables between grid points
       with the waveform.
   * - B5
     - Magic writes the same coupling capacitors in another order, and with
       their nodes swapped, from one run to the next. Every re-extraction
       then changed the text of the extracted netlists, and with it the
       cache key of every extracted deck, so all of them were simulated
       again.
     - Fixed. Our reader sorts the capacitors by their nodes and numbers them
       afresh, so a second Magic run gives the same netlist
       (``tests/extract.test``, case 1.1a), and a ``make`` after it runs no
       simulation.
   * - B6
     - ngspice can end a transient a few ulps short of its stop time, when
       the last step would be shorter than the least it takes. A hdll buf_1
       deck stopped at 2.67438 ns with a step of 2.93e-24 s left, reported
       the step as too small and aborted, although every point up to the
       stop had been computed. Out of 300 random stop times and step caps
       around that point none failed, so it is rare but not absent.
     - Handled. A step of under 1e-18 s left at one of the deck's own stop
       times is not counted as an error, and the line that reports the
       aborted transient is then passed over once. Any other short step, or
       a longer one, still fails the deck (``tests/spice.test``, cases 5.1a
       to 5.1e).
   * - B7
     - With a window of one ramp, three expected edges and 0.3 ns, the hdll
       o22ai_1 output stood at 1.73 V after a 10 ps input into 0.5 fF at
       60 C, short of the 2% settle check, since its inner stack node
       charges slowly.
     - Fixed. The window keeps 0.6 ns past the edges, after which the same
       point settles within 0.2% (``tests/deck.test``, cases 3.1 to 3.4 and
       3.10).
   * - B8
     - The sign-off command takes pin capacitance as the charge over swing
       and accepts a factor of 1.35 either way. For the extracted hdll
       buf_1 the delay-equivalent fall capacitance of A is 1.742 fF at 25 C
       against 2.367 fF of charge over swing, a factor of 1.359 (1.352 at
       60 C).
     - Open. The cell is left out of the extracted hdll libraries and its
       two ``present`` items stand on ``signoff/pending`` with these figures,
       so ``signoff/hdll.toml`` reads SIGNOFF OPEN. The hd twin (1.309) and
       the plain hdll buf_1 pass.
   * - B9
     - ngspice keeps the plot of every transient until the deck ends and
       slows as they pile up. The hd o22ai_1 deck at 60 C, 1512 transients,
       took 271 s and 641 MB.
     - Fixed. Every deck destroys each transient's plot once it is measured.
       The same deck took 107 s and 29 MB with the same measurements, and
       all six merged libraries came out byte for byte as before. ``make
       all`` from an empty build folder took 54 CPU minutes with the change
       and 77 without, on the tree of commit 4bbd8a8.
   * - B10
     - A chain deck that held every chain of a kit and corner in ``.if``
       blocks, selected by ``alterparam`` and ``reset``, was expanded whole
       at every reset: the 42 hd mux2i_1 chains alone took 3.85 GB and
       19.7 s to parse, and a deck of all twelve cells was killed for want
       of memory.
     - Fixed. Each chain is a circuit file of its own that the deck reads
       with ``source``, simulates, measures and removes, and the cache key
       takes in every file a deck sources (``tests/spice.test``, cases 4.7
       and 4.8). The same 42 chains then took 104 s and 128 MB. The chains
       of one cell share a deck, so the two CI cores share 48 chain decks
       rather than four long ones. The h - 1 dummy loads of a stage are one
       copy of the cell behind a 0 V source and a current-controlled source
       that draws h - 2 times its input current. On the extracted hd inv_1
       chains at 25 C this gave the stage-four delays of h - 1 separate
       copies within 0.0004% at every fanout in half the time, and
       ``tests/effort.test`` (case 11.1) repeats the comparison at fanout 4
       on the kit schematic, where the two agree within 0.03%.
   * - B11
     - The chains take each arc's side state from the cell's own per-state
       tables at the chain's estimated slew and load, the rule the path
       decks will use. Chaining every allowed state once (hd a21oi_1,
       o22ai_1 and mux2i_1 at 25 C and a21oi_1 at 60 C, hdll a21oi_1,
       o22ai_1 and xnor2_1 at 60 C) found another state slower at 4 or 5 of
       42 to 56 arc, edge and fanout points of a21oi_1 and o22ai_1: the
       chosen state is up to 1.27% faster (hd a21oi_1 B1 fall at fanout 8,
       220.68 ps with A1 high against 223.53 ps with A2 high) and o22ai_1
       B2 rise up to 1.04% faster. mux2i_1 and xnor2_1 picked the slowest
       state everywhere.
     - Open, and kept. The table rule keeps the chains in the states the
       paths will run in (second review, case S3), and the difference is a
       small part of the 10% class bound; the states are near equal in the
       tables and the chain's own input and load move them. Run outside
       make on commit 5be98a5; chaining every state would cost about a
       quarter more chain time.
   * - B12
     - Yosys's default ABC script for ``abc -liberty`` ends in ``&nf``, which
       fails with status B on a library without a buffer. The extracted hdll
       library leaves buf_1 out, so the decode could not be mapped onto it.
       The decode was also mapped differently per library by the delay
       script, and nor2_1 and o22ai_1 were missing from several netlists.
     - Fixed. Every library is mapped by the same area script
       (``designs/boundary/decode.abc``: ``strash``, ``dc2``, ``dch -f``,
       ``map -a``), which needs no buffer, and the pad enable is built of
       kit-neutral O22AI and A21OI cells. All six mapped netlists hold the
       same 30 cells (``make map`` on the commit that added the boundary
       logic). In both kits these are 2 a21oi_1, 6 inv_1, 2 inv_2, 4 inv_4,
       2 inv_8, 6 mux2i_1, 1 nand2_1, 1 nand3_1, 2 nor2_1, 2 o22ai_1 and
       2 xnor2_1, 193.9 um2 in hd and 224.0 um2 in hdll (``make map place``
       on commit f48a14a). An integrator's default script still fails on
       both extracted hdll libraries: ``make defaultmap`` maps a four-bit
       adder and logic unit of our own (``tests/cases/map/alu4.v``) onto
       every merged library with ``synth`` and ``abc -liberty`` alone and
       times it in OpenSTA; the two hdll libraries stand on
       ``signoff/pending`` as ``sutau:map:default`` rows while buf_1 is left
       out (finding B21).
   * - B13
     - The arc decks drove every input with an ideal ramp. A real edge has
       tails at both rails, so a cell behind another cell is slower than its
       table says for the same 20-80% time: hdll inv_4 into 21.5 fF at
       25 C took 91.9 ps from a ramp of 0.087 ns table slew and 97.1 ps
       behind an inv_1 with the same slew, and the staging inverters of the
       first path runs came out 5% to 11% faster in ``report_dcalc`` than
       in ngspice.
     - Fixed. The arc decks drive every input with the kit's driver
       waveform (``templates/waveforms.tcl``, written by ``make waveforms``
       from an inv_1 of the kit at fanout 4), scaled so that it crosses the
       slew thresholds where the ideal ramp of the same slew does, and the
       sign-off configurations declare the same waveform. Driven by the
       inv_1 edge itself, the same inv_4 took 98.1 ps (runs outside make).
       ``tests/waveform.test`` checks the file against a new run of its
       decks and against every configuration. The waveform moves our tables
       away from the kit's, which declares a linear ramp. The kit medians of
       the extracted libraries were 5.50% (hd) and 4.90% (hdll) on commit
       5d426df, when the decks drove an ideal ramp. With the waveform our
       tables lie above the kit's at 86% (hd) and 82% (hdll) of the points
       in ``models/reference.tt_025C_1v80.csv``, by a median of +7.47% and
       +6.49%, read from the sign-off runs of commit bfd9f75
       (``reports/signoff.md`` holds their kit medians).
   * - B14
     - OpenSTA keeps the worst slew of all arcs at a pin. Behind xnor2_1 A
       the Y rise slew came from the A fall arc of the other sense (0.193
       ns against 0.080 ns of the path's own arc), and ``report_dcalc`` put
       the next inv_1 at 68.0 ps against 49.1 ps in ngspice (hdll, 25 C).
       Case analysis on the side inputs did not change the slew.
     - Fixed in the export. Each path's cells are calculated in order, with
       the slew that ``report_dcalc`` gives for the path's own arc assigned
       to each cell output (``set_assigned_transition``), so every stage
       delay is taken at the path's own slews; that inv_1 then read 46.4 ps.
       The path arrival stays the one STA reports without assignments. The
       correlation report puts the sum of a path's ``report_dcalc`` stage
       delays beside STA's arrival, so the part of a path's error that the
       worst slews and the wires give can be read per path.
   * - B15
     - ``write_path_spice`` adds no load for an output port on a net that
       is not the path's end. The decode's nor2_1 drives the port ie and
       two cells, and the paths through it were 14.2% to 14.8% slow in STA
       against ngspice (hdll, 25 C).
     - Fixed in the repair. Every output port on any net of a path deck
       gets its SDC load, which brought those paths to -2.0%.
   * - B16
     - Each arc's transition tables took the largest transition over the
       side states at every grid point, independently of the delay. At
       0.1 ns and 2.87 fF hd mux2i_1 A1 rises in 165.4 ps with a 130.6 ps
       transition when A0 is high (the slowest delay) and in 134.5 ps with
       162.6 ps when A0 is low, so the table held 165.4 ps and 162.6 ps.
       The path deck runs the slowest state, whose edge at the next pin
       measured 128.9 ps, and ``report_dcalc`` put that next mux2i_1 at
       111.9 ps against 100.2 ps in ngspice.
     - Fixed. At every grid point the arc takes the state with the slowest
       delay and that state's own transition (``sutau::table::slowest_pair``,
       ``tests/table.test`` cases 1.20 to 1.25).
   * - B17
     - With the driver waveform and the paired transitions, a stage driven
       by another cell still differs from its table by the shape of that
       cell's own edge, which no single characterisation waveform matches.
       hd nand2_1 A falling into 5.8 fF took 95.5 ps behind the kit's
       driver waveform and 88.6 ps behind the path's inv_1, whose edge had
       the same 20-80% time (54.8 ps against 53.0 ps in STA), at 25 C.
     - Kept as a class of the stage bound. A path's first stage, driven by
       the driver waveform as in characterisation, keeps 5% or 2 ps; every
       later stage is a stage driven by a cell and gets 10% or 4 ps, twice
       the bound. Over the four path decks 405 of 464 stages lie within 5%,
       and the driven stages reach +7.51% (hdll nand2_1 A fall at 25 C).
   * - B18
     - An input edge as a PWL source with the waveform's corners, which ran
       8% faster than the behavioural source on one deck, stops ngspice:
       hd a21oi_1 B1 with A1 low and A2 high, a 0.7775 ns ramp into
       1.138 fF at 25 C, failed on both edges with "timestep too small" at
       the 20% corner (0.242287 ns, a step of 1.28e-24 s), and so did a PWL
       source of its own on each input. A ramp 0.013% longer, or a step cap
       of 1.0 ps instead of 1.026 ps, ran, so the failure depends on where
       the steps fall.
     - The decks keep one behavioural source, now with the rising edge
       alone, since each transient uses only that edge and the falling
       half cost its expression at every step. On plain hd nand2_1 at
       25 C the deck took 37.4 s of CPU against 42.1 s with both halves.
   * - B19
     - Once the libraries declare their driver waveform, ``write_path_spice``
       writes each path's input as that waveform, with the derate applied
       (a 0.1 ns hdll edge reaches 1% at 2.925 ps, 0.0234 of a 125 ps
       ramp). Its first two points then stand at the same level, and the
       repair, which took the edge from them, built sources that never
       moved: every measurement of the first hdll path deck failed.
     - The repair takes the edge from the source's first and last levels,
       and a source that stays at one level fails. ``tests/paths.test``
       cases 4.4 and 4.5. The rebuilt decks give the same path and stage
       figures as before to the printed digit.
   * - B20
     - A chain measures an inverting arc's two output edges in the two
       waves of its input pulse, and the measured stage's delay depends on
       the wave: on hd nand2_1 B fall at fanout 1 and 25 C it was 46.9 ps
       as the fourth or sixth stage and 48.1 ps as the third or fifth, in
       a one-off run outside make. The chains of three stages before the
       measured one keep each edge in the wave it had with seven stages.
     - Open. The fit keeps the bias of the wave each edge is measured in;
       the chain stage study (``reports/chainstudy.md``) found no stage
       count with two stages before the measured one within 0.5%.
   * - B21
     - The extracted hdll libraries leave buf_1 out: its A fall capacitance,
       delay-equivalent, is 1.742 fF at 25 C, 1.359 times below the charge
       over swing that the sign-off command simulates (2.367 fF), past its
       factor of 1.35. A pin capacitance by another definition would keep
       the buffer, but the load it gives every driver moves every stage.
     - Studied, and the delay-equivalent definition kept. ``make
       capstudy`` builds the extracted flavour again with each of three
       definitions written to Liberty: the delay-equivalent value, the
       inv_1's charge while the pin moves between the slew thresholds over
       that part of the swing, and the full-swing charge, and compares the
       interface paths with each (``reports/capacitance.md``). The window
       charge keeps every pin within 1.273 of the full-swing charge but
       puts the worst first stage at +9.66% and the worst driven stage at
       +13.98%, with 15 stages past their bounds; the full-swing charge
       gives +10.44% and +16.64% with 142 past; the delay-equivalent value
       gives +4.82% and +7.51% with none past. A definition is adopted only
       when every pin is within the factor and no path or stage figure is
       worse than today's (``sutau::capstudy::choose``,
       ``tests/capstudy.test``), so buf_1 stays on ``signoff/pending`` in
       both extracted hdll libraries with these figures, and the second
       capacitance method (finding R6) stays as it is.
   * - B22
     - Two changes planted in a copy of the package passed every test: the
       check that each path stage gives the reported edge made to pass
       always, and the path error in % scaled by a tenth, which would have
       printed 0.43% for a path 4.3% off and passed every spec row.
     - Covered. ``tests/paths.test`` works out a path error of 4.300% and
       -4.300% by hand from its two delays and the stage errors of the same
       path (cases 9.1 and 9.2), runs the path bench on a deck of sources
       (case 9.5), and fails a stage whose output stalls short of its rail,
       with the stage named (cases 9.3 and 9.6). Both changes are
       ``[[fault]]`` rows of ``signoff/hd.toml``
       (``tests/faults/paths_edge_always_ok.patch`` and
       ``tests/faults/paths_error_tenth.patch``).

.. list-table:: Review of the second-release plan, and figures measured at that review
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - No.
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
   * - V2
     - high
     - The CI scope missed its budget before the second release's parts
       joined it: the first release took 2943 s of clean-clone CI on two
       cores, and the plan's parts added about 500 s more.
     - The decks get cheaper first, each change proved by ``make
       stepcheck`` or ``make statecheck``, and each issue that adds a part
       measures it and trims its sample.
     - Covered for the CI scope, open for the whole first release. Each
       transient ends once its output has settled (finding M4), a state
       that cannot be the slowest of its arc is left out past the probe
       points (``make statecheck``), the source computes the rising half of
       the edge alone (finding B18), and the chains have three stages
       before the measured one and one after (``reports/chainstudy.md``)
       and share one circuit across fanouts. The arc and probe decks set
       side levels, input levels and the load with ``alter`` and take a
       ``reset`` only where the ramp changes, the slew being their outer
       loop: a reset re-reads the circuit and took 9 ms a transient on hd
       nand2_1 and 17 ms on hdll o22ai_1 (extracted, 25 C), and the hd
       nand2_1 deck ran in 7.5 and 7.9 s instead of 10.0 and 10.4 s, every
       measurement identical to the last digit printed (one-off runs outside
       make; ``tests/spice.test`` case 6.22 repeats the comparison on an
       inverter deck). ngspice then prints transient figures summed since
       the last reset, and the cost reader takes their differences (cases
       6.17 to 6.21). The full-scope run of commit 0a0a34c wrote every
       library as before (``make samples`` left ``lib/`` unchanged) and
       every count of ``reports/cost.md`` as before. The whole first
       release then took 1971 s and 2135 s of clean-clone CI on two cores
       (commit e48dd92, ``SCOPE=full taskset -c 0,1
       ../shared/tools/ci-clean-clone``, the other six cores running grid
       studies): ``make simulate`` 965 and 1004 s, ``effort`` 517 and
       547 s, ``paths`` 114 and 140 s, ``test`` 102 and 103 s and
       ``signoff`` 188 and 257 s, so the 2100 s still does not hold on
       every run. The arc and probe decks take
       17.34 million timepoints where those of commit 23d96c3 took 48.35
       million. The whole first release still took 2019 s (commit
       dac9a44), 2125 s (commit 8c281ea), 2146 s (commit 84b0f60) and
       2204 s (commit dfac7ab, with the capacitance window measures, the
       default-script mapping and the tests of its issue) of clean-clone CI
       on two cores, against the 2100 s set for it, so ``sutau:ci:budget``
       stands on ``signoff/pending``. With two scopes (finding M5) the CI
       scope of commit 5e74aec took 1673 s: ``make`` ``twins`` 0 s,
       ``headers`` 1 s, ``netlists`` 9 s, ``decks`` 6 s,
       ``manifestcheck`` 21 s, ``simulate`` 825 s, ``liberty`` 12 s,
       ``merge`` 1 s, ``leakage`` 0 s, ``effort`` 432 s, ``map`` 1 s,
       ``defaultmap`` 2 s, ``place`` 3 s, ``paths`` 122 s, ``predict``
       0 s, ``standby`` 9 s, ``report`` 1 s, ``test`` 76 s (891 tests)
       and ``signoff`` 147 s; the CI of commit dfac7ab, with every plain
       cell, took ``simulate`` 1224 s, ``effort`` 514 s, ``paths`` 124 s,
       ``test`` 87 s and ``signoff`` 198 s. ``make check SCOPE=full`` on
       commit 81cff5e took 782 s on eight cores from an empty cache:
       ``simulate`` 333 s, ``liberty`` 4 s, ``effort`` 161 s, ``paths``
       61 s, ``standby`` 4 s, ``test`` 68 s (889 tests) and ``signoff``
       131 s, the other steps 1 to 6 s each, without the manifest check,
       since no manifest existed before that run. The CI of commit 23d96c3
       ran beside that of commit 8c281ea on two other cores and took
       3862 s (``make simulate`` 2376 s against 1201 s). The steps of
       commit dac9a44 took ``make simulate`` 1190 s, ``liberty`` 22 s,
       ``effort`` 438 s, ``paths`` 104 s, ``test`` 71 s with 669 tests
       passed and ``signoff`` 166 s, those of commit 84b0f60 ``make
       simulate`` 1172 s, ``effort`` 514 s, ``paths`` 146 s, ``test`` 74 s
       and ``signoff`` 194 s, and those of commit 23d96c3 ``effort`` 950 s,
       ``paths`` 155 s, ``test`` 77 s and ``signoff`` 259 s. A chain deck's
       cache key takes 3 s where it took 9.3 s. Sharing one circuit across
       the fanouts of a chain cut the hd mux2i_1 chain deck at 25 C from
       80.6 s to 67.1 s of CPU, side by side on idle cores, and moved no
       chain delay of either kit and corner by more than 0.17% (0.14 ps,
       hdll a21oi_1 A1 fall at fanout 1 and 60 C), in a one-off comparison
       outside make.
   * - M3
     - high
     - The written Liberty declared no driver waveform, though its tables
       were measured behind the kit's driver waveform, and the kits'
       libraries declare a linear ramp. A tool reading our library could
       not know which edge the tables assume.
     - Every library carries a ``normalized_driver_waveform`` with our
       waveform at every table slew, and every input pin names it.
     - Covered. Every library we write declares ``inv_1_fo4`` at the union
       of its cells' table slews, and every input pin names it in
       ``driver_waveform_rise`` and ``driver_waveform_fall``.
       ``tests/liberty.test`` works out the 50% time at 0.1 ns by hand
       (hd 0.094267 ns, hdll 0.072163 ns, cases 6.1 and 6.2) and compares the
       declared edge at 0.1 ns with the arc deck's own source in both kits
       (cases 7.hd and 7.hdll). The liberty check of every ``signoff run``
       reads the libraries with OpenSTA and Yosys (80 of 80 items in
       ``signoff/hd.toml``). OpenSTA now writes the declared waveform in
       ``write_path_spice`` (finding B19).
   * - M4
     - medium
     - Every arc transient kept 0.6 ns past its expected edges with the
       step cap over the whole window: on plain hd nand2_1 at 25 C the
       least step count a transient could take had a median of 1100, and a
       window 0.55 ns shorter ran 27% faster with the same measurements.
     - The tail only where a cell's settle check needs it.
     - Covered. ``make windows`` runs every twin, kit, corner and flavour
       with the former windows, measures when every output settles, and
       writes to ``templates/windows.tcl`` the window of every grid point:
       the latest settle time, or the input's 50% crossing if later, over
       0.99, with a tenth and 10 ps to spare. In the former windows 61% of
       the steps came after every output of the point had settled. With
       every state on the whole grid, plain hd nand2_1 at 25 C took 22.6 s
       of CPU against 42.9 s with the former windows, and extracted hd
       o22ai_1 141.2 s against 208.4 s (one-off runs side by side). Over
       the arc decks of the first release the transients took 48.35
       million timepoints before (median 1160 a transient, 82.6% of them in
       transients of more than 1000) and 17.34 million after, probe decks
       included (median 493 in the arc decks, 37.0% in transients of more
       than 1000). The tables of the four
       extracted and two plain libraries are the same as before to the
       printed digit, and ``make stepcheck`` checks the windows at five
       points of every grid (4680 figures of 72 cells, kits, corners and
       flavours, the closest +0.359% or +0.129 ps, on commit bfd9f75).
   * - V1
     - high
     - The boundary design names inv_2, inv_4, inv_8 and o22ai_1 through its
       techmap, so Yosys cannot map it onto a sampled library: a copy of the
       hd 25 C library cut to inv_1, nand2_1, a21oi_1, mux2i_1 and xnor2_1
       stopped with "Module `\sky130_fd_sc_hd__inv_4' ... is not part of
       the design".
     - A sampled library maps a small design made only of its own cells,
       and its timed-path gate runs on a small path design of its cells.
     - Covered. ``designs/sample/sample.v`` chains one stage of each cell
       of the plain CI sample (mux2i_1, xnor2_1, nand2_1, a21oi_1, inv_1)
       as kit-neutral cells, with every side input from a port. Each merged
       library maps the boundary where the Makefile's list of its cells
       holds every boundary cell, else the sample; each mapped netlist has
       its equivalence proof, its placement and, for the sample, its own
       path gate under ``build/paths/plain/KIT/CORNER/sample``, which fails
       ``make paths`` on a path or stage past its bound and on a cell that
       no path runs through. ``tests/map.test`` maps the sample onto both
       kits' libraries cut to the five cells, using only those cells, and
       fails a netlist with nor2_1 swapped in; the boundary does not map
       onto a cut library.
   * - M5
     - high
     - M2's rule that CI samples nothing cannot hold: the first release
       alone took 3647 s of clean-clone CI on 2 cores at review, and the
       second release triples the work.
     - Two scopes with a full-scope manifest: CI simulates a fixed scope
       and fails when any full-scope deck's key differs from the manifest
       of the last full-scope sign-off.
     - Covered. ``make check`` builds the CI scope (the plain flavour on
       inv_1, nand2_1, a21oi_1, mux2i_1 and xnor2_1) and ``make check
       SCOPE=full`` every cell; the lists are in the Makefile by name, and
       ``tests/scopes.test`` checks that each sign-off configuration lists
       exactly the cells its scope builds. ``make manifestcheck``, a step
       of ``make check``, writes every full-scope probe, capacitance and
       leakage deck and fails, naming it, on one outside the scope whose
       key differs from ``signoff/full.manifest``, and on a changed file
       that writes arc, chain or path decks. ``tests/manifest.test`` changes
       a deck outside the CI scope (it fails with its name) and one inside
       it (it passes), and fails a garbled manifest and one naming a deck
       that no longer exists.
   * - V3
     - high
     - The variants do not keep their _1 cell's effort parameters: at
       equal h in the kits' tables mux2i_2 A0 rise is 1.27 times mux2i_1
       (hd) and a21oi_4 A1 rise 1.19 times, and mux2i S capacitance is
       0.69 x 2 and 0.60 x 4 of the _1 value.
     - Every variant gets its own g and alpha from its own chains; the
       paper's assumption is reported as a comparison.
     - Covered at 25 C. The fourteen variants of nand2, nor2, nand3,
       o22ai, a21oi, mux2i and xnor2 are extracted in both kits and
       compared with the kit schematic (hdll a21oi_2 mismatches and stands
       on ``signoff/pending``). All but o22ai_4, whose grid study has not
       ended, get grids from the largest-load search and the midpoint
       study and windows from the settle study, and are characterised at
       25 C into libraries of their own
       (``sutau_drives_sky130_fd_sc_KIT__tt_025C_1v80.lib``) with their own
       sign-off configurations (``signoff/KIT_drives.toml``). Their chains
       join the effort fit, each arc with its own g and alpha in its
       class, and ``reports/effort.md`` compares each variant with the
       paper's assumption: g, alpha and the model delay at h = 1 and 4
       over its _1 cell's, its pin capacitance over n times the _1 cell's
       and each input vector's leakage over n times the _1 cell's
       (``sutau::drives``; ``tests/drives.test`` on made-up rows with
       known ratios). In the full-scope run of commit 32be683 every class
       bound held with the variants (worst hd nor2_4 B fall -2.91%, hdll
       nor2_4 B fall -3.99%, bound 10%), and against their _1 cells the
       variants' g ran 0.77 to 0.98 times (median per cell; the least
       arc, hd mux2i_4 S rise, 0.59) and their model delay at h = 4 0.89
       to 0.97 times; their capacitance per unit of n was 0.90 to 0.97 of
       the _1 cell's (hd mux2i_4 S fall 0.62), and their leakage per unit
       of n 0.99 to 1.00, but 0.79 for mux2i_2 and 0.68 for mux2i_4 in
       both kits (``reports/effort.md``). The kit medians were
       6.20% (hd) and 6.53% (hdll), the worst arcs -3.25% and -3.27%
       between grid points. The 60 C corner, the plain flavour and a
       design mapped onto the variants are not built yet and stand on the
       pending list; the sizer's loads against the library's pin
       capacitance belong to integer drive selection.
   * - V5
     - high
     - At ngspice's default gmin of 1e-12 S, 1.80 of hd inv_1's 1.92 pA
       with A low is gmin times 1.8 V, so I_leak at 25 C would be 3.2 times
       too high, the state factors would count junctions, and every planned
       check would pass.
     - Leakage decks at gmin 1e-15 with every operating point repeated at
       1e-16, failing past 1% with the cell and vector named; a test case
       at the floor.
     - Covered, at lower gmins than planned. Measured on the first decks,
       1e-15 still added 1.3% to plain hd inv_1 with A low, and 1e-16 and
       1e-17 did not settle every state: extracted hdll nand2_1 with both
       inputs low drew 11.73, 10.08, 9.917, 9.806 and 9.805 fA at 1e-15 to
       1e-19, so 1e-17 against 1e-18 moved it 1.15%. The decks run every
       vector at 1e-18 and again at 1e-19, each ``option`` set after the
       ``reset`` that would drop it, and fail past 1% with the cell and
       vector named (``sutau::leakage::states``; ``tests/leakage.test``
       cases 3.2 to 3.4 just within and past 1% both ways). Case 5.1 runs
       hd inv_1's off nfet alone at the same bias, drawn from the kit
       netlist's own line, against the vector with A low: 0.1232 pA both,
       within 0.01% (plain hd, 25 C). The boundary logic's standby model
       agrees with the operating point of the whole extracted netlist
       within 0.36% at eight vectors of both kits and corners
       (``reports/leakage.md``). The sign-off command compares each state
       with its own run at gmin 1e-15, and the floor puts extracted
       nand3_1 with all inputs low past its factor of 1.35 in both kits
       (hd 0.01372 pW against our 0.0101 pW; our deck gives 0.01361 pW at
       1e-15): the two states stand on ``signoff/pending`` as 'tool:' rows,
       and the leakage rows of every other state pass.
