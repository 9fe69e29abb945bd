# Step benchmark

Written by scripts/stepcheck_report.tcl (make stepcheck); do not edit.

Each cell is simulated at the four corners and the middle point of its grid with the product step cap (one fortieth of the faster of the input ramp and the expected output edge), and then with the cap halved until two halvings agree in every figure within 0.05% or 0.02 ps. The finer of the two is the reference. Every delay and transition of every arc and side state must lie within 0.5% or 0.2 ps of it. Coarser caps are simulated beside it as candidates for a cheaper rule.

| kit | cell | corner | grid point | figures | reference cap | worst at 1/40 | outside | worst at 1/20 | outside | worst at 1/10 | outside |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | a21oi_1 | tt_060C_1v80 | fastest slew, largest load | 20 | 1/320 | +0.001% (+0.004 ps, cf_1_0_6) | 0 | -0.003% (-0.006 ps, cf_3_0_6) | 0 | -0.011% (-0.028 ps, cf_3_0_6) | 0 |
| hd | a21oi_1 | tt_060C_1v80 | fastest slew, smallest load | 20 | 1/320 | -0.037% (-0.014 ps, cf_1_0_0) | 0 | -0.047% (-0.017 ps, cf_1_0_0) | 0 | +0.702% (+0.070 ps, ft_3_0_0) | 0 |
| hd | a21oi_1 | tt_060C_1v80 | middle of the grid | 20 | 1/320 | +0.267% (+0.183 ps, ft_2_4_3) | 0 | +0.827% (+0.562 ps, ft_3_4_3) | 4 | +3.069% (+2.317 ps, ft_4_4_3) | 9 |
| hd | a21oi_1 | tt_060C_1v80 | slowest slew, largest load | 20 | 1/320 | +0.506% (+3.022 ps, ft_4_9_6) | 1 | +2.079% (+12.283 ps, ft_2_9_6) | 5 | +6.880% (+40.618 ps, ft_3_9_6) | 14 |
| hd | a21oi_1 | tt_060C_1v80 | slowest slew, smallest load | 20 | 1/320 | +0.028% (+0.029 ps, cf_1_9_0) | 0 | +0.025% (+0.026 ps, cf_1_9_0) | 0 | +0.186% (+0.014 ps, cf_4_9_0) | 0 |
| hd | inv_1 | tt_060C_1v80 | fastest slew, largest load | 4 | 1/160 | -0.000% (-0.002 ps, cf_0_0_11) | 0 | -0.001% (-0.006 ps, cf_0_0_11) | 0 | -0.005% (-0.025 ps, cf_0_0_11) | 0 |
| hd | inv_1 | tt_060C_1v80 | fastest slew, smallest load | 4 | 1/160 | -0.017% (-0.004 ps, cr_0_0_0) | 0 | +0.025% (+0.005 ps, rt_0_0_0) | 0 | +0.054% (+0.011 ps, rt_0_0_0) | 0 |
| hd | inv_1 | tt_060C_1v80 | middle of the grid | 4 | 1/160 | +0.102% (+0.079 ps, ft_0_4_5) | 0 | +0.338% (+0.262 ps, ft_0_4_5) | 0 | +1.322% (+1.025 ps, ft_0_4_5) | 2 |
| hd | inv_1 | tt_060C_1v80 | slowest slew, largest load | 4 | 1/160 | +0.270% (+2.229 ps, ft_0_9_11) | 0 | +0.621% (+5.125 ps, ft_0_9_11) | 1 | +1.206% (+9.954 ps, ft_0_9_11) | 2 |
| hd | inv_1 | tt_060C_1v80 | slowest slew, smallest load | 4 | 1/160 | +0.054% (+0.009 ps, cf_0_9_0) | 0 | +0.081% (+0.014 ps, cf_0_9_0) | 0 | +0.103% (+0.017 ps, cf_0_9_0) | 0 |
| hd | inv_8 | tt_060C_1v80 | fastest slew, largest load | 4 | 1/160 | -0.000% (-0.002 ps, cf_0_0_6) | 0 | -0.001% (-0.007 ps, cf_0_0_6) | 0 | -0.005% (-0.026 ps, cf_0_0_6) | 0 |
| hd | inv_8 | tt_060C_1v80 | fastest slew, smallest load | 4 | 1/160 | -0.064% (-0.007 ps, rt_0_0_0) | 0 | -0.033% (-0.004 ps, rt_0_0_0) | 0 | +0.021% (+0.002 ps, rt_0_0_0) | 0 |
| hd | inv_8 | tt_060C_1v80 | middle of the grid | 4 | 1/160 | +0.033% (+0.013 ps, ft_0_3_3) | 0 | +0.204% (+0.078 ps, ft_0_3_3) | 0 | +0.647% (+0.247 ps, ft_0_3_3) | 1 |
| hd | inv_8 | tt_060C_1v80 | slowest slew, largest load | 4 | 1/160 | +0.271% (+2.233 ps, ft_0_6_6) | 0 | +0.619% (+5.111 ps, ft_0_6_6) | 1 | +1.214% (+10.021 ps, ft_0_6_6) | 2 |
| hd | inv_8 | tt_060C_1v80 | slowest slew, smallest load | 4 | 1/160 | +0.003% (+0.001 ps, cf_0_6_0) | 0 | +0.006% (+0.003 ps, cf_0_6_0) | 0 | +0.013% (+0.006 ps, cf_0_6_0) | 0 |
| hdll | a21oi_1 | tt_060C_1v80 | fastest slew, largest load | 20 | 1/320 | +0.001% (+0.004 ps, cf_1_0_6) | 0 | -0.003% (-0.005 ps, cf_3_0_6) | 0 | -0.012% (-0.021 ps, cf_3_0_6) | 0 |
| hdll | a21oi_1 | tt_060C_1v80 | fastest slew, smallest load | 20 | 1/320 | -0.037% (-0.013 ps, cf_0_0_0) | 0 | -0.049% (-0.016 ps, cf_0_0_0) | 0 | +0.391% (+0.040 ps, ft_2_0_0) | 0 |
| hdll | a21oi_1 | tt_060C_1v80 | middle of the grid | 20 | 1/320 | +0.197% (+0.126 ps, ft_3_4_3) | 0 | +0.794% (+0.619 ps, ft_1_4_3) | 4 | +2.953% (+2.141 ps, ft_4_4_3) | 9 |
| hdll | a21oi_1 | tt_060C_1v80 | slowest slew, largest load | 20 | 1/320 | +0.541% (+2.241 ps, ft_2_8_6) | 2 | +1.797% (+7.426 ps, ft_3_8_6) | 5 | +6.977% (+28.872 ps, ft_2_8_6) | 14 |
| hdll | a21oi_1 | tt_060C_1v80 | slowest slew, smallest load | 20 | 1/320 | +0.022% (+0.024 ps, cf_1_8_0) | 0 | -0.019% (-0.021 ps, cf_0_8_0) | 0 | -0.026% (-0.028 ps, cf_0_8_0) | 0 |
| hdll | inv_1 | tt_060C_1v80 | fastest slew, largest load | 4 | 1/320 | -0.000% (-0.001 ps, cf_0_0_9) | 0 | -0.001% (-0.004 ps, cf_0_0_9) | 0 | -0.005% (-0.018 ps, cf_0_0_9) | 0 |
| hdll | inv_1 | tt_060C_1v80 | fastest slew, smallest load | 4 | 1/320 | +0.034% (+0.008 ps, rt_0_0_0) | 0 | +0.041% (+0.009 ps, rt_0_0_0) | 0 | +0.241% (+0.021 ps, ft_0_0_0) | 0 |
| hdll | inv_1 | tt_060C_1v80 | middle of the grid | 4 | 1/320 | +0.086% (+0.046 ps, ft_0_4_4) | 0 | +0.327% (+0.174 ps, ft_0_4_4) | 0 | +0.864% (+0.460 ps, ft_0_4_4) | 2 |
| hdll | inv_1 | tt_060C_1v80 | slowest slew, largest load | 4 | 1/320 | +0.236% (+1.382 ps, ft_0_9_9) | 0 | +0.709% (+4.150 ps, ft_0_9_9) | 1 | +2.609% (+15.282 ps, ft_0_9_9) | 3 |
| hdll | inv_1 | tt_060C_1v80 | slowest slew, smallest load | 4 | 1/320 | +0.649% (+0.018 ps, cf_0_9_0) | 0 | +0.562% (+0.016 ps, cf_0_9_0) | 0 | +0.766% (+0.021 ps, cf_0_9_0) | 0 |
| hdll | inv_8 | tt_060C_1v80 | fastest slew, largest load | 4 | 1/320 | -0.001% (-0.002 ps, cf_0_0_6) | 0 | -0.001% (-0.005 ps, cf_0_0_6) | 0 | -0.005% (-0.019 ps, cf_0_0_6) | 0 |
| hdll | inv_8 | tt_060C_1v80 | fastest slew, smallest load | 4 | 1/320 | -0.076% (-0.010 ps, rt_0_0_0) | 0 | -0.038% (-0.005 ps, rt_0_0_0) | 0 | +0.026% (+0.001 ps, ft_0_0_0) | 0 |
| hdll | inv_8 | tt_060C_1v80 | middle of the grid | 4 | 1/320 | +0.055% (+0.017 ps, ft_0_3_3) | 0 | +0.254% (+0.076 ps, ft_0_3_3) | 0 | +0.870% (+0.259 ps, ft_0_3_3) | 1 |
| hdll | inv_8 | tt_060C_1v80 | slowest slew, largest load | 4 | 1/320 | +0.238% (+1.391 ps, ft_0_6_6) | 0 | +0.707% (+4.139 ps, ft_0_6_6) | 1 | +2.611% (+15.283 ps, ft_0_6_6) | 3 |
| hdll | inv_8 | tt_060C_1v80 | slowest slew, smallest load | 4 | 1/320 | +0.008% (+0.003 ps, cf_0_6_0) | 0 | +0.018% (+0.006 ps, cf_0_6_0) | 0 | +0.037% (+0.013 ps, cf_0_6_0) | 0 |

A figure is named by its measurement in the deck: cr and cf are rise and fall delays, rt and ft rise and fall transitions, followed by the run (arc and side state), the slew index and the load index.
