grid plain hd tt_025C_1v80 inv_1 {0.3 1.5}
