# Side-state pruning check

Written by scripts/statecheck.tcl (make statecheck); do not edit.

Each side state runs first at the four corners and the middle of its grid (the probe deck), and a state goes on to the rest of the grid for an output edge only where its delay is the slowest of its arc, or within 0.5% of the slowest, at one of those points. This check runs the states and edges that were left out on the rest of the grid, builds every arc from all states, and compares every table of the pruned library with it at every point. Every value must lie within 0.5% or 0.2 ps.

| flavour | kit | corner | cell | run-edges | on the whole grid | values | outside | worst difference |
|---|---|---|---|---|---|---|---|---|
| extracted | hd | tt_025C_1v80 | a21oi_1 | 10 | 8 | 960 | 0 | +0.000% (+0.000 ps, A1 negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_025C_1v80 | buf_1 | 2 | 2 | 224 | 0 | +0.000% (+0.000 ps, A positive_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_025C_1v80 | inv_1 | 2 | 2 | 528 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_025C_1v80 | inv_2 | 2 | 2 | 624 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_025C_1v80 | inv_4 | 2 | 2 | 572 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_025C_1v80 | inv_8 | 2 | 2 | 624 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 12 | 8 | 1008 | 0 | +0.000% (+0.000 ps, A0 negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_025C_1v80 | nand2_1 | 4 | 4 | 720 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_025C_1v80 | nand3_1 | 6 | 6 | 864 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_025C_1v80 | nor2_1 | 4 | 4 | 704 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 24 | 12 | 1008 | 0 | +0.000% (+0.000 ps, A1 negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 8 | 8 | 1008 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 10 | 8 | 840 | 0 | +0.000% (+0.000 ps, A1 negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_060C_1v80 | buf_1 | 2 | 2 | 196 | 0 | +0.000% (+0.000 ps, A positive_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_060C_1v80 | inv_1 | 2 | 2 | 480 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_060C_1v80 | inv_2 | 2 | 2 | 528 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_060C_1v80 | inv_4 | 2 | 2 | 528 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_060C_1v80 | inv_8 | 2 | 2 | 576 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 12 | 8 | 1008 | 0 | +0.000% (+0.000 ps, A0 negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_060C_1v80 | nand2_1 | 4 | 4 | 640 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_060C_1v80 | nand3_1 | 6 | 6 | 864 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_060C_1v80 | nor2_1 | 4 | 4 | 640 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 24 | 12 | 1008 | 0 | +0.000% (+0.000 ps, A1 negative_unate cell_rise at slew 0, load 0) |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 8 | 8 | 1008 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 10 | 8 | 756 | 0 | +0.000% (+0.000 ps, A1 negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_025C_1v80 | buf_1 | 2 | 2 | 196 | 0 | +0.000% (+0.000 ps, A positive_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_025C_1v80 | inv_1 | 2 | 2 | 400 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_025C_1v80 | inv_2 | 2 | 2 | 528 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_025C_1v80 | inv_4 | 2 | 2 | 528 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_025C_1v80 | inv_8 | 2 | 2 | 576 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 12 | 8 | 896 | 0 | +0.000% (+0.000 ps, A0 negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 4 | 4 | 504 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 6 | 6 | 672 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 4 | 4 | 504 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 24 | 12 | 896 | 0 | +0.000% (+0.000 ps, A1 negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 8 | 8 | 896 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 10 | 8 | 756 | 0 | +0.000% (+0.000 ps, A1 negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_060C_1v80 | buf_1 | 2 | 2 | 196 | 0 | +0.000% (+0.000 ps, A positive_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_060C_1v80 | inv_1 | 2 | 2 | 400 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_060C_1v80 | inv_2 | 2 | 2 | 528 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_060C_1v80 | inv_4 | 2 | 2 | 528 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_060C_1v80 | inv_8 | 2 | 2 | 484 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 12 | 8 | 896 | 0 | +0.000% (+0.000 ps, A0 negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 4 | 4 | 504 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 6 | 6 | 672 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 4 | 4 | 504 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 24 | 12 | 896 | 0 | +0.000% (+0.000 ps, A1 negative_unate cell_rise at slew 0, load 0) |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 8 | 8 | 896 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hd | tt_025C_1v80 | a21oi_1 | 10 | 8 | 1440 | 0 | +0.000% (+0.000 ps, A1 negative_unate cell_rise at slew 0, load 0) |
| plain | hd | tt_025C_1v80 | buf_1 | 2 | 2 | 224 | 0 | +0.000% (+0.000 ps, A positive_unate cell_rise at slew 0, load 0) |
| plain | hd | tt_025C_1v80 | inv_1 | 2 | 2 | 672 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hd | tt_025C_1v80 | inv_2 | 2 | 2 | 520 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hd | tt_025C_1v80 | inv_4 | 2 | 2 | 560 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hd | tt_025C_1v80 | inv_8 | 2 | 2 | 720 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hd | tt_025C_1v80 | mux2i_1 | 12 | 8 | 1008 | 0 | +0.000% (+0.000 ps, A0 negative_unate cell_rise at slew 0, load 0) |
| plain | hd | tt_025C_1v80 | nand2_1 | 4 | 4 | 1152 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hd | tt_025C_1v80 | nand3_1 | 6 | 6 | 1200 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hd | tt_025C_1v80 | nor2_1 | 4 | 4 | 960 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hd | tt_025C_1v80 | o22ai_1 | 24 | 12 | 1008 | 0 | +0.000% (+0.000 ps, A1 negative_unate cell_rise at slew 0, load 0) |
| plain | hd | tt_025C_1v80 | xnor2_1 | 8 | 8 | 1280 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 10 | 8 | 840 | 0 | +0.000% (+0.000 ps, A1 negative_unate cell_rise at slew 0, load 0) |
| plain | hdll | tt_025C_1v80 | buf_1 | 2 | 2 | 196 | 0 | +0.000% (+0.000 ps, A positive_unate cell_rise at slew 0, load 0) |
| plain | hdll | tt_025C_1v80 | inv_1 | 2 | 2 | 480 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hdll | tt_025C_1v80 | inv_2 | 2 | 2 | 528 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hdll | tt_025C_1v80 | inv_4 | 2 | 2 | 480 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hdll | tt_025C_1v80 | inv_8 | 2 | 2 | 480 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 12 | 8 | 896 | 0 | +0.000% (+0.000 ps, A0 negative_unate cell_rise at slew 0, load 0) |
| plain | hdll | tt_025C_1v80 | nand2_1 | 4 | 4 | 792 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hdll | tt_025C_1v80 | nand3_1 | 6 | 6 | 960 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hdll | tt_025C_1v80 | nor2_1 | 4 | 4 | 616 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 24 | 12 | 1008 | 0 | +0.000% (+0.000 ps, A1 negative_unate cell_rise at slew 0, load 0) |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 8 | 8 | 896 | 0 | +0.000% (+0.000 ps, A negative_unate cell_rise at slew 0, load 0) |

Of 468 run-edges (a side state and an output edge), 360 ran on the whole grid.
