window plain hd tt_025C_1v80 inv_1
