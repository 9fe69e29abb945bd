# grid flavour kit corner cell {input slews, ns} {loads, pF}
grid plain hd tt_025C_1v80 inv_1 {0.3 1.5} {0.001 0.01}
grid plain hd tt_025C_1v80 inv_2 {1.5 0.3} {0.001 0.01}
grid plain hd tt_025C_1v80 inv_4 {0.3 1.5} {0.01 0.01}
grid plain hd tt_025C_1v80 inv_8 {0.3 1.5} {0.01}
grid plain hd tt_025C_1v80 buf_1 {0 1.5} {0.001 0.01}
grid plain hd tt_025C_1v80 nand2_1 {0.3 1.5x} {0.001 0.01}
