# grid flavour kit corner cell {input slews, ns} {loads, pF}
grid plain hd tt_025C_1v80 inv_1 {0.1 1.5} {0.001 0.01}
grid plain hd tt_025C_1v80 a21oi_1 {0.1 0.6} {0.002 0.02}
