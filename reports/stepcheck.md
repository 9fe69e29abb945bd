# Step benchmark

Written by scripts/stepcheck_report.tcl (make stepcheck); do not edit.

Each cell is simulated at the four corners and the middle point of its grid with the product step cap (one fortieth of the fastest of the input ramp, the expected output edge and 0.8 ns), and then with the cap halved until two halvings agree in every figure within 0.05% or 0.02 ps. The finer of the two is the reference. Every delay and transition of every arc and side state must lie within 0.5% or 0.2 ps of it. Coarser caps are simulated beside it as candidates for a cheaper rule.

| kit | cell | corner | grid point | figures | reference cap | worst at 1/40 | outside | worst at 1/20 | outside | worst at 1/10 | outside |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | a21oi_1 | tt_060C_1v80 | fastest slew, largest load | 20 | 1/320 | +0.001% (+0.004 ps, cf_1_0_6) | 0 | -0.003% (-0.006 ps, cf_3_0_6) | 0 | -0.011% (-0.028 ps, cf_3_0_6) | 0 |
| hd | a21oi_1 | tt_060C_1v80 | fastest slew, smallest load | 20 | 1/320 | -0.037% (-0.014 ps, cf_1_0_0) | 0 | -0.047% (-0.017 ps, cf_1_0_0) | 0 | +0.702% (+0.070 ps, ft_3_0_0) | 0 |
| hd | a21oi_1 | tt_060C_1v80 | middle of the grid | 20 | 1/320 | +0.267% (+0.183 ps, ft_2_4_3) | 0 | +0.827% (+0.562 ps, ft_3_4_3) | 4 | +3.069% (+2.317 ps, ft_4_4_3) | 9 |
| hd | a21oi_1 | tt_060C_1v80 | slowest slew, largest load | 20 | 1/320 | +0.058% (+0.344 ps, ft_4_9_6) | 0 | +0.216% (+1.274 ps, ft_2_9_6) | 0 | +0.763% (+4.505 ps, ft_3_9_6) | 4 |
| hd | a21oi_1 | tt_060C_1v80 | slowest slew, smallest load | 20 | 1/320 | +0.028% (+0.029 ps, cf_1_9_0) | 0 | +0.025% (+0.026 ps, cf_1_9_0) | 0 | +0.186% (+0.014 ps, cf_4_9_0) | 0 |
| hd | inv_1 | tt_060C_1v80 | fastest slew, largest load | 4 | 1/160 | -0.000% (-0.002 ps, cf_0_0_11) | 0 | -0.001% (-0.006 ps, cf_0_0_11) | 0 | -0.005% (-0.025 ps, cf_0_0_11) | 0 |
| hd | inv_1 | tt_060C_1v80 | fastest slew, smallest load | 4 | 1/160 | -0.017% (-0.004 ps, cr_0_0_0) | 0 | +0.025% (+0.005 ps, rt_0_0_0) | 0 | +0.054% (+0.011 ps, rt_0_0_0) | 0 |
| hd | inv_1 | tt_060C_1v80 | middle of the grid | 4 | 1/160 | +0.102% (+0.079 ps, ft_0_4_5) | 0 | +0.338% (+0.262 ps, ft_0_4_5) | 0 | +1.322% (+1.025 ps, ft_0_4_5) | 2 |
| hd | inv_1 | tt_060C_1v80 | slowest slew, largest load | 4 | 1/160 | +0.023% (+0.192 ps, ft_0_9_11) | 0 | +0.063% (+0.523 ps, ft_0_9_11) | 0 | +0.338% (+2.793 ps, ft_0_9_11) | 0 |
| hd | inv_1 | tt_060C_1v80 | slowest slew, smallest load | 4 | 1/160 | +0.054% (+0.009 ps, cf_0_9_0) | 0 | +0.081% (+0.014 ps, cf_0_9_0) | 0 | +0.103% (+0.017 ps, cf_0_9_0) | 0 |
| hd | inv_8 | tt_060C_1v80 | fastest slew, largest load | 4 | 1/80 | -0.000% (-0.001 ps, cf_0_0_6) | 0 | -0.001% (-0.006 ps, cf_0_0_6) | 0 | -0.005% (-0.025 ps, cf_0_0_6) | 0 |
| hd | inv_8 | tt_060C_1v80 | fastest slew, smallest load | 4 | 1/80 | -0.042% (-0.005 ps, rt_0_0_0) | 0 | -0.011% (-0.002 ps, cr_0_0_0) | 0 | +0.042% (+0.005 ps, rt_0_0_0) | 0 |
| hd | inv_8 | tt_060C_1v80 | middle of the grid | 4 | 1/80 | +0.025% (+0.009 ps, ft_0_3_3) | 0 | +0.197% (+0.075 ps, ft_0_3_3) | 0 | +0.640% (+0.244 ps, ft_0_3_3) | 1 |
| hd | inv_8 | tt_060C_1v80 | slowest slew, largest load | 4 | 1/80 | +0.018% (+0.148 ps, ft_0_6_6) | 0 | +0.059% (+0.483 ps, ft_0_6_6) | 0 | +0.334% (+2.756 ps, ft_0_6_6) | 0 |
| hd | inv_8 | tt_060C_1v80 | slowest slew, smallest load | 4 | 1/80 | +0.002% (+0.001 ps, cf_0_6_0) | 0 | +0.005% (+0.003 ps, cf_0_6_0) | 0 | +0.012% (+0.006 ps, cf_0_6_0) | 0 |
| hdll | a21oi_1 | tt_060C_1v80 | fastest slew, largest load | 20 | 1/160 | +0.001% (+0.004 ps, cf_1_0_6) | 0 | -0.003% (-0.005 ps, cf_3_0_6) | 0 | -0.012% (-0.021 ps, cf_3_0_6) | 0 |
| hdll | a21oi_1 | tt_060C_1v80 | fastest slew, smallest load | 20 | 1/160 | -0.038% (-0.014 ps, cf_1_0_0) | 0 | -0.043% (-0.016 ps, cf_1_0_0) | 0 | +0.370% (+0.038 ps, ft_2_0_0) | 0 |
| hdll | a21oi_1 | tt_060C_1v80 | middle of the grid | 20 | 1/160 | +0.188% (+0.121 ps, ft_3_4_3) | 0 | +0.795% (+0.619 ps, ft_1_4_3) | 4 | +2.946% (+2.136 ps, ft_4_4_3) | 8 |
| hdll | a21oi_1 | tt_060C_1v80 | slowest slew, largest load | 20 | 1/160 | +0.097% (+0.401 ps, ft_2_8_6) | 0 | +0.366% (+1.540 ps, ft_4_8_6) | 0 | +1.307% (+5.499 ps, ft_4_8_6) | 5 |
| hdll | a21oi_1 | tt_060C_1v80 | slowest slew, smallest load | 20 | 1/160 | +0.017% (+0.027 ps, rt_0_8_0) | 0 | -0.023% (-0.024 ps, cf_0_8_0) | 0 | -0.029% (-0.031 ps, cf_0_8_0) | 0 |
| hdll | inv_1 | tt_060C_1v80 | fastest slew, largest load | 4 | 1/160 | -0.000% (-0.002 ps, cf_0_0_9) | 0 | -0.001% (-0.005 ps, cf_0_0_9) | 0 | -0.005% (-0.018 ps, cf_0_0_9) | 0 |
| hdll | inv_1 | tt_060C_1v80 | fastest slew, smallest load | 4 | 1/160 | -0.016% (-0.004 ps, cr_0_0_0) | 0 | -0.022% (-0.006 ps, cr_0_0_0) | 0 | +0.214% (+0.019 ps, ft_0_0_0) | 0 |
| hdll | inv_1 | tt_060C_1v80 | middle of the grid | 4 | 1/160 | +0.085% (+0.045 ps, ft_0_4_4) | 0 | +0.325% (+0.173 ps, ft_0_4_4) | 0 | +0.862% (+0.459 ps, ft_0_4_4) | 2 |
| hdll | inv_1 | tt_060C_1v80 | slowest slew, largest load | 4 | 1/160 | +0.053% (+0.312 ps, ft_0_9_9) | 0 | +0.205% (+1.203 ps, ft_0_9_9) | 0 | +0.505% (+2.959 ps, ft_0_9_9) | 1 |
| hdll | inv_1 | tt_060C_1v80 | slowest slew, smallest load | 4 | 1/160 | +0.557% (+0.016 ps, cf_0_9_0) | 0 | +0.470% (+0.013 ps, cf_0_9_0) | 0 | +0.675% (+0.019 ps, cf_0_9_0) | 0 |
| hdll | inv_8 | tt_060C_1v80 | fastest slew, largest load | 4 | 1/80 | -0.000% (-0.001 ps, cf_0_0_6) | 0 | -0.001% (-0.004 ps, cf_0_0_6) | 0 | -0.005% (-0.018 ps, cf_0_0_6) | 0 |
| hdll | inv_8 | tt_060C_1v80 | fastest slew, smallest load | 4 | 1/80 | -0.044% (-0.006 ps, rt_0_0_0) | 0 | +0.032% (+0.002 ps, ft_0_0_0) | 0 | +0.042% (+0.006 ps, rt_0_0_0) | 0 |
| hdll | inv_8 | tt_060C_1v80 | middle of the grid | 4 | 1/80 | +0.043% (+0.013 ps, ft_0_3_3) | 0 | +0.241% (+0.072 ps, ft_0_3_3) | 0 | +0.857% (+0.256 ps, ft_0_3_3) | 1 |
| hdll | inv_8 | tt_060C_1v80 | slowest slew, largest load | 4 | 1/80 | +0.049% (+0.284 ps, ft_0_6_6) | 0 | +0.202% (+1.182 ps, ft_0_6_6) | 0 | +0.504% (+2.952 ps, ft_0_6_6) | 1 |
| hdll | inv_8 | tt_060C_1v80 | slowest slew, smallest load | 4 | 1/80 | +0.005% (+0.002 ps, cf_0_6_0) | 0 | +0.014% (+0.005 ps, cf_0_6_0) | 0 | +0.034% (+0.012 ps, cf_0_6_0) | 0 |

A figure is named by its measurement in the deck: cr and cf are rise and fall delays, rt and ft rise and fall transitions, followed by the run (arc and side state), the slew index and the load index.
