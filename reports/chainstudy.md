# Chain stages, written by scripts/chainstudy.tcl (make chainstudy); do not edit

We chain every arc, side state and fanout of the effort model with fewer stages before and after the measured one, and compare the measured stage's rise and fall delays with those of today's chains of 3 and 3 stages. A figure is within the bound when it lies within 0.5% or 0.2 ps of the reference. A candidate passes when every figure of every cell, kit and corner does, and the cheapest passing candidate by run CPU time is adopted. Note that with an even number of stages before the measured one, each output edge of an inverting arc is measured in the other wave of the input pulse than in the reference. Decks run with at most 3 ngspice processes at once, and each whole run is timed with /usr/bin/time.

## Candidates

The run CPU time holds every process of a candidate's run, the cache keys and Tcl included, and the ngspice CPU time that of its ngspice processes alone.

| before and after | figures | outside | worst difference | wall s | run CPU s | against reference | ngspice CPU s | against reference |
|---|---|---|---|---|---|---|---|---|
| 3 and 3 (reference) | | | | 651.4 | 1903.6 | 100.0% | 1742.0 | 100.0% |
| 3 and 1 | 1736 | 0 | +0.011% (+0.004 ps, inv_8 A rise fanout 1) | 433.6 | 1270.9 | 66.8% | 1100.5 | 63.2% |
| 2 and 1 | 1736 | 785 | +6.192% (+5.934 ps, o22ai_1 A2 fall fanout 1) | 373.6 | 1065.6 | 56.0% | 885.9 | 50.9% |
| 1 and 1 | 1736 | 1013 | -5.528% (-8.512 ps, mux2i_1 A1 rise fanout 2) | 308.9 | 886.0 | 46.5% | 697.1 | 40.0% |

Every candidate chains the same 868 arcs, side states and fanouts as the reference.

## Worst difference by kit and corner

| kit and corner | 3 and 1 | outside | 2 and 1 | outside | 1 and 1 | outside |
|---|---|---|---|---|---|---|
| hd tt_025C_1v80 | +0.009% (+0.004 ps, inv_8 A rise fanout 1) | 0 | +5.718% (+5.257 ps, o22ai_1 A2 fall fanout 1) | 193 | -5.528% (-8.512 ps, mux2i_1 A1 rise fanout 2) | 258 |
| hd tt_060C_1v80 | +0.011% (+0.004 ps, inv_8 A rise fanout 1) | 0 | +6.192% (+5.934 ps, o22ai_1 A2 fall fanout 1) | 201 | -5.416% (-8.091 ps, mux2i_1 A1 rise fanout 2) | 265 |
| hdll tt_025C_1v80 | +0.008% (+0.004 ps, inv_8 A rise fanout 1) | 0 | +5.342% (+5.440 ps, o22ai_1 A2 fall fanout 1) | 192 | -5.112% (-9.408 ps, mux2i_1 A1 rise fanout 2) | 242 |
| hdll tt_060C_1v80 | +0.010% (+0.005 ps, inv_8 A rise fanout 1) | 0 | +5.838% (+6.259 ps, o22ai_1 A2 fall fanout 1) | 199 | -5.261% (-9.675 ps, mux2i_1 A1 rise fanout 2) | 248 |

## Worst difference by cell class

| class | 3 and 1 | outside | 2 and 1 | outside | 1 and 1 | outside |
|---|---|---|---|---|---|---|
| inverters_buffers | +0.011% (+0.004 ps, inv_8 A rise fanout 1) | 0 | -0.095% (-0.046 ps, inv_8 A rise fanout 1) | 0 | -4.607% (-1.850 ps, inv_8 A rise fanout 1) | 144 |
| nand_nor | +0.006% (+0.004 ps, nand2_1 A rise fanout 1) | 0 | +4.884% (+3.726 ps, nand3_1 C fall fanout 1) | 147 | -3.682% (-3.812 ps, nand2_1 A rise fanout 2) | 342 |
| aoi_oai | -0.006% (-0.004 ps, a21oi_1 A1 fall fanout 1) | 0 | +6.192% (+5.934 ps, o22ai_1 A2 fall fanout 1) | 361 | -3.215% (-4.986 ps, o22ai_1 B2 rise fanout 2) | 323 |
| mux | +0.004% (+0.004 ps, mux2i_1 A1 rise fanout 1) | 0 | -4.098% (-9.350 ps, mux2i_1 S rise fanout 1) | 183 | -5.528% (-8.512 ps, mux2i_1 A1 rise fanout 2) | 189 |
| xnor | +0.002% (+0.013 ps, xnor2_1 B rise fanout 4) | 0 | +3.883% (+3.386 ps, xnor2_1 B fall fanout 1) | 94 | -0.750% (-1.323 ps, xnor2_1 A rise fanout 1) | 15 |

## Model loading

Every chain reads its own circuit, which includes the models again. We ran the reference deck of hd tt_025C_1v80 a21oi_1 once as it is and once with its transients and measurements taken out, one after the other and each alone.

| chains | deck CPU s | loading only CPU s | loading a chain ms | loading share of the deck |
|---|---|---|---|---|
| 21 | 32.50 | 7.74 | 368.6 | 23.8% |

At that cost a chain, loading the 868 chains would take 320 s of CPU time, which is 18% of the reference's ngspice CPU time and 29% of the adopted chains'.

## Adopted

The cheapest candidate within the bound everywhere is 3 and 1 stages before and after the measured one at 66.8% of the reference CPU time, and it is adopted as the package default.
The package default is now 3 and 1.
