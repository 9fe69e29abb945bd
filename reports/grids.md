# Characterisation grids

Written by scripts/grids.tcl (make grids); do not edit.

Every cell has seven input slews, geometric from 10 ps to 1.5 ns, and seven loads, geometric from 0.5 fF to its largest load.
The largest load is where the slowest output transition of any arc and side state reaches 1.5 ns with a 10 ps input.
It was found by a secant search in ngspice on the netlist of each flavour.

| flavour | kit | corner | cell | largest load (fF) | transition there (ns) | runs |
|---|---|---|---|---|---|---|
| plain | hd | tt_025C_1v80 | a21oi_1 | 70.40 | 1.4998 | 3 |
| plain | hd | tt_025C_1v80 | inv_1 | 142.40 | 1.5000 | 3 |
| plain | hd | tt_025C_1v80 | nand2_1 | 141.40 | 1.4995 | 3 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 54.39 | 1.4999 | 3 |
| plain | hdll | tt_025C_1v80 | inv_1 | 115.30 | 1.5000 | 3 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 114.30 | 1.4996 | 3 |
