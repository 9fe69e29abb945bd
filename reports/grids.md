# Characterisation grids

Written by scripts/grids.tcl (make grids); do not edit.

Every grid starts with seven input slews, geometric from 10 ps to 1.5 ns, and seven loads, geometric from 0.5 fF to the cell's largest load.
The largest load is where the slowest output transition of any arc and side state reaches 1.5 ns with a 10 ps input.
It was found by a secant search in ngspice on the netlist of each flavour.

Each grid is then refined by a midpoint study, and a grid marked not studied keeps its seven by seven points.
Each round simulates the grid together with the midpoint of every interval of both axes and every cell centre, and compares bilinear interpolation of the tables with ngspice there.
A point measured in an earlier round is not simulated again, because a refined grid point is written exactly as the midpoint it was.
An interval whose midpoint or centre uses more than 0.75 of the 5% or 2 ps bound of the arcs check is split, the worst first, up to 4 rounds and 15 points an axis.
The shares give the largest share of the bound at any midpoint, over every arc, side state and table, on the seven by seven grid and on the grid written.

Every other corner of the extracted flavour starts from the cell's tt_025C_1v80 grid: every midpoint of that grid is simulated at the new corner, and the grid is kept when its largest share is within 0.75 (plan, "The 125 C corner"), with no study round; otherwise the study runs from seven by seven.
A kept grid ends at its start's largest load, not at the largest load of its own row.
The plain flavour is studied from seven by seven; a plain row that names a start tried the extracted grid first, before this rule, and missed.
Transients and CPU seconds count every deck of the cell's study, the start's included, and read - for a study run before they were recorded.

| flavour | kit | corner | cell | largest load (fF) | transition there (ns) | runs | slews x loads | started from | share there | study rounds | largest midpoint share, 7 x 7 | largest midpoint share, written | transients | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| extracted | hd | tt_025C_1v80 | a21oi_1 | 69.33 | 1.4997 | 3 | 10 x 8 | 7 x 7 | - | 3 | 1.866 | 0.717 | - | - |
| extracted | hd | tt_025C_1v80 | a21oi_2 | 139.10 | 1.4983 | 3 | 11 x 11 | 7 x 7 | - | 3 | 1.931 | 0.647 | - | - |
| extracted | hd | tt_025C_1v80 | a21oi_4 | 278.40 | 1.5000 | 4 | 10 x 11 | 7 x 7 | - | 2 | 2.083 | 0.688 | - | - |
| extracted | hd | tt_025C_1v80 | buf_1 | 112.40 | 1.5000 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.756 | 0.520 | - | - |
| extracted | hd | tt_025C_1v80 | buf_2 | 283.60 | 1.5000 | 4 | 7 x 7 | 7 x 7 | - | 1 | 0.622 | 0.622 | - | - |
| extracted | hd | tt_025C_1v80 | inv_1 | 141.60 | 1.5000 | 3 | 11 x 12 | 7 x 7 | - | 3 | 2.050 | 0.632 | - | - |
| extracted | hd | tt_025C_1v80 | inv_2 | 284.00 | 1.4999 | 3 | 12 x 13 | 7 x 7 | - | 3 | 2.341 | 0.563 | - | - |
| extracted | hd | tt_025C_1v80 | inv_4 | 567.80 | 1.4998 | 3 | 11 x 13 | 7 x 7 | - | 3 | 2.660 | 0.721 | - | - |
| extracted | hd | tt_025C_1v80 | inv_8 | 1135.00 | 1.4995 | 3 | 12 x 13 | 7 x 7 | - | 3 | 3.219 | 0.695 | - | - |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 67.63 | 1.5001 | 3 | 9 x 7 | 7 x 7 | - | 2 | 1.016 | 0.633 | - | - |
| extracted | hd | tt_025C_1v80 | mux2i_2 | 136.90 | 1.4983 | 3 | 9 x 7 | 7 x 7 | - | 2 | 0.991 | 0.626 | - | - |
| extracted | hd | tt_025C_1v80 | mux2i_4 | 275.80 | 1.5000 | 4 | 9 x 8 | 7 x 7 | - | 2 | 1.116 | 0.745 | - | - |
| extracted | hd | tt_025C_1v80 | nand2_1 | 140.40 | 1.4994 | 3 | 10 x 9 | 7 x 7 | - | 3 | 1.625 | 0.724 | - | - |
| extracted | hd | tt_025C_1v80 | nand2_2 | 280.70 | 1.4982 | 3 | 10 x 10 | 7 x 7 | - | 3 | 1.541 | 0.660 | - | - |
| extracted | hd | tt_025C_1v80 | nand2_4 | 562.40 | 1.5000 | 4 | 10 x 10 | 7 x 7 | - | 2 | 1.693 | 0.658 | - | - |
| extracted | hd | tt_025C_1v80 | nand3_1 | 138.70 | 1.4994 | 3 | 9 x 8 | 7 x 7 | - | 2 | 1.015 | 0.649 | - | - |
| extracted | hd | tt_025C_1v80 | nand3_2 | 278.20 | 1.4989 | 3 | 9 x 9 | 7 x 7 | - | 2 | 1.152 | 0.657 | - | - |
| extracted | hd | tt_025C_1v80 | nand3_4 | 556.10 | 1.4985 | 3 | 9 x 9 | 7 x 7 | - | 2 | 1.228 | 0.698 | - | - |
| extracted | hd | tt_025C_1v80 | nor2_1 | 70.23 | 1.5000 | 3 | 11 x 8 | 7 x 7 | - | 3 | 1.944 | 0.738 | - | - |
| extracted | hd | tt_025C_1v80 | nor2_2 | 140.90 | 1.4995 | 3 | 11 x 11 | 7 x 7 | - | 3 | 1.979 | 0.685 | - | - |
| extracted | hd | tt_025C_1v80 | nor2_4 | 281.70 | 1.4984 | 3 | 10 x 11 | 7 x 7 | - | 2 | 2.148 | 0.708 | - | - |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 66.81 | 1.4998 | 3 | 9 x 7 | 7 x 7 | - | 2 | 0.976 | 0.619 | - | - |
| extracted | hd | tt_025C_1v80 | o22ai_2 | 136.10 | 1.5000 | 4 | 9 x 7 | 7 x 7 | - | 2 | 1.012 | 0.645 | - | - |
| extracted | hd | tt_025C_1v80 | o22ai_4 | 272.80 | 1.5000 | 4 | 9 x 9 | 7 x 7 | - | 3 | 1.115 | 0.613 | 6936 | 2295.9 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 68.94 | 1.4997 | 3 | 9 x 7 | 7 x 7 | - | 2 | 1.371 | 0.573 | - | - |
| extracted | hd | tt_025C_1v80 | xnor2_2 | 138.10 | 1.4986 | 3 | 9 x 7 | 7 x 7 | - | 2 | 1.416 | 0.680 | - | - |
| extracted | hd | tt_025C_1v80 | xnor2_4 | 276.60 | 1.5000 | 4 | 9 x 9 | 7 x 7 | - | 2 | 1.511 | 0.709 | - | - |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 72.15 | 1.4997 | 3 | 10 x 7 | 7 x 7 | - | 2 | 1.696 | 0.727 | - | - |
| extracted | hd | tt_060C_1v80 | a21oi_2 | 144.80 | 1.4983 | 3 | 11 x 11 | extracted tt_025C_1v80 | 0.602 | 0 | - | 0.602 | 4410 | 494.7 |
| extracted | hd | tt_060C_1v80 | a21oi_4 | 289.70 | 1.5000 | 4 | 10 x 11 | extracted tt_025C_1v80 | 0.643 | 0 | - | 0.643 | 3990 | 914.5 |
| extracted | hd | tt_060C_1v80 | buf_1 | 116.20 | 1.5000 | 3 | 7 x 7 | 7 x 7 | - | 1 | 0.709 | 0.709 | - | - |
| extracted | hd | tt_060C_1v80 | buf_2 | 294.30 | 1.5000 | 4 | 7 x 7 | 7 x 7 | - | 1 | 0.635 | 0.635 | - | - |
| extracted | hd | tt_060C_1v80 | inv_1 | 146.90 | 1.5000 | 3 | 10 x 12 | 7 x 7 | - | 2 | 1.826 | 0.682 | - | - |
| extracted | hd | tt_060C_1v80 | inv_2 | 294.70 | 1.4999 | 3 | 11 x 12 | 7 x 7 | - | 2 | 2.076 | 0.749 | - | - |
| extracted | hd | tt_060C_1v80 | inv_4 | 589.30 | 1.4998 | 3 | 11 x 12 | 7 x 7 | - | 3 | 2.372 | 0.702 | - | - |
| extracted | hd | tt_060C_1v80 | inv_8 | 1178.00 | 1.4995 | 3 | 12 x 12 | 7 x 7 | - | 3 | 2.898 | 0.739 | - | - |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 70.30 | 1.5004 | 3 | 9 x 7 | 7 x 7 | - | 2 | 0.907 | 0.635 | - | - |
| extracted | hd | tt_060C_1v80 | mux2i_2 | 142.50 | 1.4982 | 3 | 9 x 7 | extracted tt_025C_1v80 | 0.611 | 0 | - | 0.611 | 2652 | 525.7 |
| extracted | hd | tt_060C_1v80 | mux2i_4 | 287.10 | 1.5000 | 4 | 9 x 8 | extracted tt_025C_1v80 | 0.731 | 0 | - | 0.731 | 3060 | 1156.9 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 145.70 | 1.4994 | 3 | 10 x 8 | 7 x 7 | - | 2 | 1.239 | 0.739 | - | - |
| extracted | hd | tt_060C_1v80 | nand2_2 | 291.30 | 1.4983 | 3 | 10 x 10 | extracted tt_025C_1v80 | 0.565 | 0 | - | 0.565 | 1444 | 103.5 |
| extracted | hd | tt_060C_1v80 | nand2_4 | 582.50 | 1.4972 | 3 | 10 x 10 | extracted tt_025C_1v80 | 0.616 | 0 | - | 0.616 | 1444 | 272.3 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 133.10 | 1.5008 | 3 | 9 x 8 | 7 x 7 | - | 2 | 0.960 | 0.620 | - | - |
| extracted | hd | tt_060C_1v80 | nand3_2 | 267.30 | 1.5000 | 4 | 9 x 9 | extracted tt_025C_1v80 | 0.631 | 0 | - | 0.631 | 1734 | 312.6 |
| extracted | hd | tt_060C_1v80 | nand3_4 | 534.60 | 1.5000 | 4 | 9 x 9 | extracted tt_025C_1v80 | 0.672 | 0 | - | 0.672 | 1734 | 480.8 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 73.08 | 1.5000 | 3 | 10 x 8 | 7 x 7 | - | 3 | 1.849 | 0.721 | - | - |
| extracted | hd | tt_060C_1v80 | nor2_2 | 146.60 | 1.4995 | 3 | 11 x 11 | extracted tt_025C_1v80 | 0.621 | 0 | - | 0.621 | 1764 | 127.7 |
| extracted | hd | tt_060C_1v80 | nor2_4 | 293.10 | 1.4985 | 3 | 10 x 11 | extracted tt_025C_1v80 | 0.676 | 0 | - | 0.676 | 1596 | 299.5 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 69.50 | 1.4998 | 3 | 9 x 7 | 7 x 7 | - | 2 | 0.900 | 0.623 | - | - |
| extracted | hd | tt_060C_1v80 | o22ai_2 | 141.50 | 1.4980 | 3 | 9 x 7 | extracted tt_025C_1v80 | 0.625 | 0 | - | 0.625 | 5304 | 909.5 |
| extracted | hd | tt_060C_1v80 | o22ai_4 | 284.10 | 1.5000 | 4 | 9 x 9 | extracted tt_025C_1v80 | 0.595 | 0 | - | 0.595 | 6936 | 2621.0 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 71.76 | 1.4996 | 3 | 9 x 7 | 7 x 7 | - | 2 | 1.269 | 0.575 | - | - |
| extracted | hd | tt_060C_1v80 | xnor2_2 | 143.70 | 1.4986 | 3 | 9 x 7 | extracted tt_025C_1v80 | 0.672 | 0 | - | 0.672 | 1768 | 363.7 |
| extracted | hd | tt_060C_1v80 | xnor2_4 | 287.30 | 1.4971 | 3 | 9 x 9 | extracted tt_025C_1v80 | 0.705 | 0 | - | 0.705 | 2312 | 923.7 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 45.78 | 1.5001 | 3 | 9 x 7 | 7 x 7 | - | 2 | 1.715 | 0.729 | - | - |
| extracted | hdll | tt_025C_1v80 | a21oi_4 | 184.00 | 1.5000 | 4 | 10 x 11 | 7 x 7 | - | 3 | 1.679 | 0.593 | - | - |
| extracted | hdll | tt_025C_1v80 | buf_1 | 76.27 | 1.5000 | 3 | 7 x 7 | 7 x 7 | - | 1 | 0.665 | 0.665 | - | - |
| extracted | hdll | tt_025C_1v80 | buf_2 | 198.40 | 1.5000 | 4 | 7 x 7 | 7 x 7 | - | 1 | 0.577 | 0.577 | - | - |
| extracted | hdll | tt_025C_1v80 | inv_1 | 99.09 | 1.5000 | 3 | 10 x 10 | 7 x 7 | - | 3 | 1.690 | 0.746 | - | - |
| extracted | hdll | tt_025C_1v80 | inv_2 | 199.00 | 1.4999 | 3 | 11 x 12 | 7 x 7 | - | 3 | 2.044 | 0.661 | - | - |
| extracted | hdll | tt_025C_1v80 | inv_4 | 397.90 | 1.4998 | 3 | 11 x 12 | 7 x 7 | - | 3 | 2.194 | 0.661 | - | - |
| extracted | hdll | tt_025C_1v80 | inv_8 | 795.40 | 1.4995 | 3 | 12 x 12 | 7 x 7 | - | 3 | 2.620 | 0.641 | - | - |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 44.04 | 1.5002 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.890 | 0.693 | - | - |
| extracted | hdll | tt_025C_1v80 | mux2i_2 | 89.71 | 1.4988 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.873 | 0.664 | - | - |
| extracted | hdll | tt_025C_1v80 | mux2i_4 | 181.30 | 1.5000 | 4 | 8 x 7 | 7 x 7 | - | 2 | 0.977 | 0.731 | - | - |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 97.88 | 1.4996 | 3 | 9 x 7 | 7 x 7 | - | 2 | 1.294 | 0.708 | - | - |
| extracted | hdll | tt_025C_1v80 | nand2_2 | 195.80 | 1.4984 | 3 | 9 x 9 | 7 x 7 | - | 3 | 1.443 | 0.693 | - | - |
| extracted | hdll | tt_025C_1v80 | nand2_4 | 392.30 | 1.5000 | 4 | 10 x 9 | 7 x 7 | - | 2 | 1.421 | 0.726 | - | - |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 96.12 | 1.4995 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.914 | 0.721 | - | - |
| extracted | hdll | tt_025C_1v80 | nand3_2 | 193.10 | 1.4987 | 3 | 9 x 8 | 7 x 7 | - | 2 | 1.064 | 0.691 | - | - |
| extracted | hdll | tt_025C_1v80 | nand3_4 | 385.90 | 1.4980 | 3 | 9 x 8 | 7 x 7 | - | 2 | 1.132 | 0.742 | - | - |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 46.70 | 1.5000 | 3 | 9 x 7 | 7 x 7 | - | 2 | 1.719 | 0.737 | - | - |
| extracted | hdll | tt_025C_1v80 | nor2_2 | 93.73 | 1.4996 | 3 | 10 x 7 | 7 x 7 | - | 2 | 1.767 | 0.732 | - | - |
| extracted | hdll | tt_025C_1v80 | nor2_4 | 187.40 | 1.4983 | 3 | 11 x 11 | 7 x 7 | - | 3 | 1.714 | 0.477 | - | - |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 42.81 | 1.5001 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.849 | 0.715 | - | - |
| extracted | hdll | tt_025C_1v80 | o22ai_2 | 88.69 | 1.4981 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.895 | 0.690 | - | - |
| extracted | hdll | tt_025C_1v80 | o22ai_4 | 178.20 | 1.5000 | 4 | 8 x 7 | 7 x 7 | - | 2 | 0.982 | 0.742 | 4680 | 1745.7 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 45.37 | 1.5001 | 3 | 8 x 7 | 7 x 7 | - | 2 | 1.102 | 0.665 | - | - |
| extracted | hdll | tt_025C_1v80 | xnor2_2 | 90.93 | 1.4990 | 3 | 8 x 7 | 7 x 7 | - | 2 | 1.140 | 0.715 | - | - |
| extracted | hdll | tt_025C_1v80 | xnor2_4 | 181.70 | 1.4970 | 3 | 9 x 8 | 7 x 7 | - | 2 | 1.187 | 0.665 | - | - |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 45.97 | 1.5001 | 3 | 9 x 7 | 7 x 7 | - | 2 | 1.591 | 0.736 | - | - |
| extracted | hdll | tt_060C_1v80 | a21oi_4 | 184.80 | 1.5000 | 4 | 10 x 11 | extracted tt_025C_1v80 | 0.552 | 0 | - | 0.552 | 3990 | 939.9 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 77.60 | 1.5000 | 3 | 7 x 7 | 7 x 7 | - | 1 | 0.652 | 0.652 | - | - |
| extracted | hdll | tt_060C_1v80 | buf_2 | 198.80 | 1.5000 | 4 | 7 x 7 | 7 x 7 | - | 1 | 0.578 | 0.578 | - | - |
| extracted | hdll | tt_060C_1v80 | inv_1 | 99.32 | 1.5000 | 3 | 10 x 10 | 7 x 7 | - | 3 | 1.615 | 0.748 | - | - |
| extracted | hdll | tt_060C_1v80 | inv_2 | 199.50 | 1.4999 | 3 | 11 x 12 | 7 x 7 | - | 3 | 1.849 | 0.642 | - | - |
| extracted | hdll | tt_060C_1v80 | inv_4 | 398.80 | 1.4998 | 3 | 12 x 11 | 7 x 7 | - | 3 | 2.133 | 0.705 | - | - |
| extracted | hdll | tt_060C_1v80 | inv_8 | 797.20 | 1.4994 | 3 | 11 x 11 | 7 x 7 | - | 2 | 2.391 | 0.749 | - | - |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 44.04 | 1.5000 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.846 | 0.696 | - | - |
| extracted | hdll | tt_060C_1v80 | mux2i_2 | 90.09 | 1.4988 | 3 | 8 x 7 | extracted tt_025C_1v80 | 0.653 | 0 | - | 0.653 | 2340 | 455.5 |
| extracted | hdll | tt_060C_1v80 | mux2i_4 | 182.10 | 1.5000 | 4 | 8 x 7 | extracted tt_025C_1v80 | 0.718 | 0 | - | 0.718 | 2340 | 1278.1 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 98.09 | 1.4996 | 3 | 9 x 7 | 7 x 7 | - | 2 | 1.154 | 0.705 | - | - |
| extracted | hdll | tt_060C_1v80 | nand2_2 | 196.20 | 1.4985 | 3 | 9 x 9 | extracted tt_025C_1v80 | 0.679 | 0 | - | 0.679 | 1156 | 114.7 |
| extracted | hdll | tt_060C_1v80 | nand2_4 | 392.30 | 1.4972 | 3 | 10 x 9 | extracted tt_025C_1v80 | 0.683 | 0 | - | 0.683 | 1292 | 240.9 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 96.30 | 1.4996 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.898 | 0.713 | - | - |
| extracted | hdll | tt_060C_1v80 | nand3_2 | 193.50 | 1.4991 | 3 | 9 x 8 | extracted tt_025C_1v80 | 0.675 | 0 | - | 0.675 | 1530 | 225.4 |
| extracted | hdll | tt_060C_1v80 | nand3_4 | 386.80 | 1.4989 | 3 | 9 x 8 | extracted tt_025C_1v80 | 0.724 | 0 | - | 0.724 | 1530 | 498.1 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 46.93 | 1.5000 | 3 | 9 x 7 | 7 x 7 | - | 2 | 1.609 | 0.741 | - | - |
| extracted | hdll | tt_060C_1v80 | nor2_2 | 94.18 | 1.4996 | 3 | 10 x 7 | extracted tt_025C_1v80 | 0.738 | 0 | - | 0.738 | 988 | 85.6 |
| extracted | hdll | tt_060C_1v80 | nor2_4 | 188.30 | 1.4983 | 3 | 11 x 11 | extracted tt_025C_1v80 | 0.445 | 0 | - | 0.445 | 1764 | 262.5 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 42.84 | 1.5001 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.810 | 0.690 | - | - |
| extracted | hdll | tt_060C_1v80 | o22ai_2 | 89.16 | 1.5002 | 3 | 8 x 7 | extracted tt_025C_1v80 | 0.68 | 0 | - | 0.68 | 4680 | 829.5 |
| extracted | hdll | tt_060C_1v80 | o22ai_4 | 178.90 | 1.5000 | 4 | 8 x 7 | extracted tt_025C_1v80 | 0.732 | 0 | - | 0.732 | 4680 | 2015.7 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 45.56 | 1.5001 | 3 | 8 x 7 | 7 x 7 | - | 2 | 1.113 | 0.674 | - | - |
| extracted | hdll | tt_060C_1v80 | xnor2_2 | 91.31 | 1.4990 | 3 | 8 x 7 | extracted tt_025C_1v80 | 0.709 | 0 | - | 0.709 | 1560 | 442.4 |
| extracted | hdll | tt_060C_1v80 | xnor2_4 | 182.50 | 1.4973 | 3 | 9 x 8 | extracted tt_025C_1v80 | 0.667 | 0 | - | 0.667 | 2040 | 1147.6 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 70.40 | 1.4998 | 3 | 12 x 10 | 7 x 7 | - | 3 | 2.504 | 0.669 | - | - |
| plain | hd | tt_025C_1v80 | a21oi_2 | 140.70 | 1.4987 | 3 | 12 x 13 | extracted tt_025C_1v80, missed; then 7 x 7 | 0.82 | 3 | 2.19 | 0.534 | 10160 | 1179.2 |
| plain | hd | tt_025C_1v80 | a21oi_4 | 281.60 | 1.5000 | 4 | 12 x 11 | extracted tt_025C_1v80, missed; then 7 x 7 | 0.852 | 3 | 2.844 | 0.698 | 8820 | 2246.6 |
| plain | hd | tt_025C_1v80 | buf_1 | 113.10 | 1.5000 | 3 | 8 x 7 | 7 x 7 | - | 2 | 1.069 | 0.666 | - | - |
| plain | hd | tt_025C_1v80 | buf_2 | 284.60 | 1.5000 | 4 | 7 x 7 | 7 x 7 | - | 1 | 0.725 | 0.725 | - | - |
| plain | hd | tt_025C_1v80 | inv_1 | 142.40 | 1.5000 | 3 | 12 x 14 | 7 x 7 | - | 3 | 3.052 | 0.692 | - | - |
| plain | hd | tt_025C_1v80 | inv_2 | 284.90 | 1.4999 | 3 | 10 x 13 | 7 x 7 | - | 3 | 2.500 | 0.749 | - | - |
| plain | hd | tt_025C_1v80 | inv_4 | 569.70 | 1.4998 | 3 | 10 x 14 | 7 x 7 | - | 3 | 3.616 | 0.737 | - | - |
| plain | hd | tt_025C_1v80 | inv_8 | 1139.00 | 1.4994 | 3 | 12 x 15 | 7 x 7 | - | 3 | 3.562 | 0.707 | - | - |
| plain | hd | tt_025C_1v80 | mux2i_1 | 69.67 | 1.5000 | 3 | 9 x 7 | 7 x 7 | - | 2 | 1.273 | 0.685 | - | - |
| plain | hd | tt_025C_1v80 | mux2i_2 | 140.20 | 1.4988 | 3 | 9 x 8 | 7 x 7 | - | 2 | 1.259 | 0.715 | 3060 | 879.1 |
| plain | hd | tt_025C_1v80 | mux2i_4 | 280.60 | 1.5000 | 4 | 9 x 9 | extracted tt_025C_1v80, missed; then 7 x 7 | 0.825 | 2 | 1.315 | 0.702 | 6528 | 2698.9 |
| plain | hd | tt_025C_1v80 | nand2_1 | 141.40 | 1.4995 | 3 | 12 x 12 | 7 x 7 | - | 3 | 1.947 | 0.725 | - | - |
| plain | hd | tt_025C_1v80 | nand2_2 | 282.70 | 1.4986 | 3 | 10 x 11 | extracted tt_025C_1v80, missed; then 7 x 7 | 1.211 | 2 | 2.324 | 0.722 | 3040 | 241.1 |
| plain | hd | tt_025C_1v80 | nand2_4 | 564.80 | 1.4972 | 3 | 10 x 12 | extracted tt_025C_1v80, missed; then 7 x 7 | 0.965 | 3 | 1.972 | 0.643 | 3192 | 560.9 |
| plain | hd | tt_025C_1v80 | nand3_1 | 140.50 | 1.4993 | 3 | 10 x 10 | 7 x 7 | - | 3 | 1.682 | 0.724 | - | - |
| plain | hd | tt_025C_1v80 | nand3_2 | 280.80 | 1.4987 | 3 | 10 x 10 | extracted tt_025C_1v80, missed; then 7 x 7 | 0.833 | 2 | 1.555 | 0.735 | 3900 | 470.1 |
| plain | hd | tt_025C_1v80 | nand3_4 | 561.50 | 1.4981 | 3 | 10 x 11 | extracted tt_025C_1v80, missed; then 7 x 7 | 0.922 | 3 | 1.674 | 0.549 | 4128 | 1026.0 |
| plain | hd | tt_025C_1v80 | nor2_1 | 71.15 | 1.5000 | 3 | 12 x 10 | 7 x 7 | - | 3 | 2.587 | 0.676 | - | - |
| plain | hd | tt_025C_1v80 | nor2_2 | 142.30 | 1.4997 | 3 | 12 x 13 | extracted tt_025C_1v80, missed; then 7 x 7 | 0.91 | 3 | 2.329 | 0.545 | 4064 | 316.4 |
| plain | hd | tt_025C_1v80 | nor2_4 | 284.40 | 1.4990 | 3 | 12 x 11 | extracted tt_025C_1v80, missed; then 7 x 7 | 0.88 | 3 | 2.95 | 0.735 | 3528 | 545.9 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 68.63 | 1.4998 | 3 | 9 x 7 | 7 x 7 | - | 2 | 1.276 | 0.687 | - | - |
| plain | hd | tt_025C_1v80 | o22ai_2 | 138.70 | 1.4978 | 3 | 9 x 8 | 7 x 7 | - | 2 | 1.262 | 0.711 | 6120 | 1446.0 |
| plain | hd | tt_025C_1v80 | o22ai_4 | 277.80 | 1.5000 | 4 | 9 x 9 | 7 x 7 | - | 2 | 1.32 | 0.702 | 6936 | 2611.3 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 70.26 | 1.4998 | 3 | 10 x 8 | 7 x 7 | - | 3 | 2.091 | 0.728 | - | - |
| plain | hd | tt_025C_1v80 | xnor2_2 | 140.40 | 1.4990 | 3 | 11 x 11 | extracted tt_025C_1v80, missed; then 7 x 7 | 0.91 | 3 | 1.908 | 0.577 | 5296 | 1069.5 |
| plain | hd | tt_025C_1v80 | xnor2_4 | 280.70 | 1.4978 | 3 | 11 x 11 | extracted tt_025C_1v80, missed; then 7 x 7 | 1.011 | 3 | 1.969 | 0.663 | 5840 | 2234.1 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 54.39 | 1.4999 | 3 | 10 x 7 | 7 x 7 | - | 2 | 1.433 | 0.633 | - | - |
| plain | hdll | tt_025C_1v80 | a21oi_2 | 108.70 | 1.4989 | 3 | 10 x 9 | 7 x 7 | - | 2 | 1.34 | 0.699 | 3230 | 207.5 |
| plain | hdll | tt_025C_1v80 | a21oi_4 | 217.60 | 1.5000 | 4 | 10 x 11 | 7 x 7 | - | 3 | 1.386 | 0.617 | 3990 | 459.7 |
| plain | hdll | tt_025C_1v80 | buf_1 | 87.80 | 1.5000 | 3 | 7 x 7 | 7 x 7 | - | 1 | 0.710 | 0.710 | - | - |
| plain | hdll | tt_025C_1v80 | buf_2 | 230.10 | 1.5000 | 4 | 7 x 7 | 7 x 7 | - | 1 | 0.604 | 0.604 | - | - |
| plain | hdll | tt_025C_1v80 | inv_1 | 115.30 | 1.5000 | 3 | 10 x 12 | 7 x 7 | - | 3 | 1.506 | 0.599 | - | - |
| plain | hdll | tt_025C_1v80 | inv_2 | 230.50 | 1.4999 | 3 | 11 x 12 | 7 x 7 | - | 2 | 1.716 | 0.602 | - | - |
| plain | hdll | tt_025C_1v80 | inv_4 | 460.90 | 1.4997 | 3 | 10 x 12 | 7 x 7 | - | 3 | 1.681 | 0.641 | - | - |
| plain | hdll | tt_025C_1v80 | inv_8 | 921.50 | 1.4991 | 3 | 10 x 12 | 7 x 7 | - | 3 | 1.923 | 0.699 | - | - |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 53.38 | 1.5000 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.798 | 0.690 | - | - |
| plain | hdll | tt_025C_1v80 | mux2i_2 | 108.20 | 1.4990 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.86 | 0.679 | 2340 | 422.1 |
| plain | hdll | tt_025C_1v80 | mux2i_4 | 216.50 | 1.5000 | 4 | 8 x 7 | 7 x 7 | - | 2 | 0.964 | 0.742 | 2340 | 479.4 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 114.30 | 1.4996 | 3 | 11 x 9 | 7 x 7 | - | 2 | 1.061 | 0.674 | - | - |
| plain | hdll | tt_025C_1v80 | nand2_2 | 228.50 | 1.4988 | 3 | 10 x 9 | extracted tt_025C_1v80, missed; then 7 x 7 | 0.761 | 2 | 1.153 | 0.717 | 2448 | 150.6 |
| plain | hdll | tt_025C_1v80 | nand2_4 | 456.60 | 1.4977 | 3 | 10 x 10 | 7 x 7 | - | 3 | 1.263 | 0.558 | 1444 | 118.2 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 102.40 | 1.4999 | 3 | 10 x 8 | 7 x 7 | - | 2 | 0.938 | 0.654 | - | - |
| plain | hdll | tt_025C_1v80 | nand3_2 | 204.70 | 1.5000 | 4 | 9 x 9 | 7 x 7 | - | 2 | 1.051 | 0.625 | 1734 | 226.6 |
| plain | hdll | tt_025C_1v80 | nand3_4 | 409.40 | 1.5000 | 4 | 9 x 9 | extracted tt_025C_1v80, missed; then 7 x 7 | 0.808 | 2 | 1.147 | 0.651 | 3264 | 323.6 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 55.09 | 1.5000 | 3 | 11 x 7 | 7 x 7 | - | 3 | 1.472 | 0.705 | - | - |
| plain | hdll | tt_025C_1v80 | nor2_2 | 110.20 | 1.4997 | 3 | 10 x 9 | 7 x 7 | - | 2 | 1.413 | 0.718 | 1292 | 92.0 |
| plain | hdll | tt_025C_1v80 | nor2_4 | 220.20 | 1.4987 | 3 | 10 x 11 | 7 x 7 | - | 3 | 1.422 | 0.643 | 1596 | 142.0 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 52.41 | 1.5000 | 3 | 9 x 7 | 7 x 7 | - | 2 | 0.793 | 0.689 | - | - |
| plain | hdll | tt_025C_1v80 | o22ai_2 | 106.80 | 1.4999 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.857 | 0.68 | 4680 | 722.2 |
| plain | hdll | tt_025C_1v80 | o22ai_4 | 213.20 | 1.4979 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.968 | 0.741 | 4680 | 847.8 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 54.26 | 1.4999 | 3 | 8 x 7 | 7 x 7 | - | 2 | 0.966 | 0.714 | - | - |
| plain | hdll | tt_025C_1v80 | xnor2_2 | 108.50 | 1.4992 | 3 | 9 x 7 | extracted tt_025C_1v80, missed; then 7 x 7 | 0.764 | 2 | 0.977 | 0.593 | 3328 | 458.5 |
| plain | hdll | tt_025C_1v80 | xnor2_4 | 216.70 | 1.4980 | 3 | 9 x 8 | 7 x 7 | - | 2 | 1.051 | 0.665 | 2040 | 417.1 |
