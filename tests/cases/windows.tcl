window plain hd tt_025C_1v80 inv_1 {{0.2 0.9} {1.1 2.5}}
window plain hd tt_025C_1v80 inv_2 {{0.2 0.9}}
window plain hd tt_025C_1v80 inv_4 {{0.2 0.9} {1.1}}
window plain hd tt_025C_1v80 inv_8 {{0.2 0.9} {1.1 0}}
window plain hd tt_025C_1v80 buf_1 {{0.2 0.9} {1.1 2.5x}}
window plain hd tt_025C_1v80 nand2_1 {{0.2 0.9} {1.1 2.5}}
window plain hd tt_025C_1v80 nand2_1 {{0.2 0.9} {1.1 2.5}}
