# Step benchmark

Written by scripts/stepcheck_report.tcl (make stepcheck); do not edit.

Each cell is simulated at the two opposite corners of its grid with the product step cap (one fortieth of the faster of the input ramp and the expected output edge), and then with the cap halved until two halvings agree in every figure within 0.05% or 0.02 ps. The finer of the two is the reference. Every delay and transition of every arc and side state must lie within 0.5% or 0.2 ps of it. Coarser caps are simulated beside it as candidates for a cheaper rule.

| kit | cell | corner | grid point | figures | reference cap | worst at 1/40 | outside | worst at 1/20 | outside | worst at 1/10 | outside |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | a21oi_1 | tt_060C_1v80 | fastest slew, largest load | 20 | 1/80 | -0.001% (-0.001 ps, cf_3_0_6) | 0 | -0.002% (-0.006 ps, cf_3_0_6) | 0 | -0.011% (-0.027 ps, cf_3_0_6) | 0 |
| hd | a21oi_1 | tt_060C_1v80 | slowest slew, smallest load | 20 | 1/80 | +0.012% (+0.013 ps, cf_1_6_0) | 0 | +0.022% (+0.043 ps, rt_0_6_0) | 0 | -0.035% (-0.035 ps, cf_0_6_0) | 0 |
| hd | inv_1 | tt_060C_1v80 | fastest slew, largest load | 4 | 1/80 | -0.000% (-0.002 ps, cf_0_0_6) | 0 | -0.001% (-0.006 ps, cf_0_0_6) | 0 | -0.005% (-0.025 ps, cf_0_0_6) | 0 |
| hd | inv_1 | tt_060C_1v80 | slowest slew, smallest load | 4 | 1/80 | +0.036% (+0.006 ps, cf_0_6_0) | 0 | +0.063% (+0.011 ps, cf_0_6_0) | 0 | +0.086% (+0.014 ps, cf_0_6_0) | 0 |
| hd | inv_8 | tt_060C_1v80 | fastest slew, largest load | 4 | 1/80 | -0.000% (-0.001 ps, cf_0_0_6) | 0 | -0.001% (-0.006 ps, cf_0_0_6) | 0 | -0.005% (-0.025 ps, cf_0_0_6) | 0 |
| hd | inv_8 | tt_060C_1v80 | slowest slew, smallest load | 4 | 1/80 | +0.002% (+0.001 ps, cf_0_6_0) | 0 | +0.005% (+0.003 ps, cf_0_6_0) | 0 | +0.012% (+0.006 ps, cf_0_6_0) | 0 |
| hdll | a21oi_1 | tt_060C_1v80 | fastest slew, largest load | 20 | 1/80 | +0.001% (+0.002 ps, cf_1_0_6) | 0 | -0.003% (-0.005 ps, cf_3_0_6) | 0 | -0.012% (-0.020 ps, cf_2_0_6) | 0 |
| hdll | a21oi_1 | tt_060C_1v80 | slowest slew, smallest load | 20 | 1/80 | +0.021% (+0.033 ps, rt_0_6_0) | 0 | -0.031% (-0.033 ps, cf_0_6_0) | 0 | -0.037% (-0.040 ps, cf_0_6_0) | 0 |
| hdll | inv_1 | tt_060C_1v80 | fastest slew, largest load | 4 | 1/80 | -0.000% (-0.001 ps, cf_0_0_6) | 0 | -0.001% (-0.004 ps, cf_0_0_6) | 0 | -0.005% (-0.018 ps, cf_0_0_6) | 0 |
| hdll | inv_1 | tt_060C_1v80 | slowest slew, smallest load | 4 | 1/80 | +0.373% (+0.010 ps, cf_0_6_0) | 0 | +0.286% (+0.008 ps, cf_0_6_0) | 0 | +0.491% (+0.014 ps, cf_0_6_0) | 0 |
| hdll | inv_8 | tt_060C_1v80 | fastest slew, largest load | 4 | 1/80 | -0.000% (-0.001 ps, cf_0_0_6) | 0 | -0.001% (-0.004 ps, cf_0_0_6) | 0 | -0.005% (-0.018 ps, cf_0_0_6) | 0 |
| hdll | inv_8 | tt_060C_1v80 | slowest slew, smallest load | 4 | 1/80 | +0.005% (+0.002 ps, cf_0_6_0) | 0 | +0.014% (+0.005 ps, cf_0_6_0) | 0 | +0.034% (+0.012 ps, cf_0_6_0) | 0 |

A figure is named by its measurement in the deck: cr and cf are rise and fall delays, rt and ft rise and fall transitions, followed by the run (arc and side state), the slew index and the load index.
