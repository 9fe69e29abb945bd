tail plain hd tt_025C_1v80 inv_1 0.05
tail plain hd tt_025C_1v80 inv_2 0.3
tail plain hd tt_025C_1v80 inv_4 0.3
tail plain hd tt_025C_1v80 inv_4 0.4
tail plain hd tt_025C_1v80 inv_8 -0.1
tail plain hd tt_025C_1v80 buf_1 0.1ns
