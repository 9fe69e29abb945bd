tail plain hd tt_025C_1v80 nand2_1
