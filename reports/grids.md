# Characterisation grids

Written by scripts/grids.tcl (make grids); do not edit.

Every grid starts with seven input slews, geometric from 10 ps to 1.5 ns, and seven loads, geometric from 0.5 fF to the cell's largest load.
The largest load is where the slowest output transition of any arc and side state reaches 1.5 ns with a 10 ps input.
It was found by a secant search in ngspice on the netlist of each flavour.

Each grid is then refined by a midpoint study, and a grid marked not studied keeps its seven by seven points.
Each round simulates the grid together with the midpoint of every interval of both axes and every cell centre, and compares bilinear interpolation of the tables with ngspice there.
A point measured in an earlier round is not simulated again, because a refined grid point is written exactly as the midpoint it was.
An interval whose midpoint or centre uses more than 0.75 of the 5% or 2 ps bound of the arcs check is split, the worst first, up to 4 rounds and 15 points an axis.
The last two columns give the largest share of the bound at any midpoint, over every arc, side state and table, on the seven by seven grid and on the grid written.

| flavour | kit | corner | cell | largest load (fF) | transition there (ns) | runs | slews x loads | study rounds | largest midpoint share, 7 x 7 | largest midpoint share, written |
|---|---|---|---|---|---|---|---|---|---|---|
| extracted | hd | tt_025C_1v80 | a21oi_1 | 69.33 | 1.4997 | 3 | 10 x 8 | 3 | 1.866 | 0.717 |
| extracted | hd | tt_025C_1v80 | a21oi_2 | 139.10 | 1.4983 | 3 | 11 x 11 | 3 | 1.931 | 0.647 |
| extracted | hd | tt_025C_1v80 | a21oi_4 | 278.40 | 1.5000 | 4 | 10 x 11 | 2 | 2.083 | 0.688 |
| extracted | hd | tt_025C_1v80 | buf_1 | 112.40 | 1.5000 | 3 | 8 x 7 | 2 | 0.756 | 0.520 |
| extracted | hd | tt_025C_1v80 | buf_2 | 283.60 | 1.5000 | 4 | 7 x 7 | 1 | 0.622 | 0.622 |
| extracted | hd | tt_025C_1v80 | inv_1 | 141.60 | 1.5000 | 3 | 11 x 12 | 3 | 2.050 | 0.632 |
| extracted | hd | tt_025C_1v80 | inv_2 | 284.00 | 1.4999 | 3 | 12 x 13 | 3 | 2.341 | 0.563 |
| extracted | hd | tt_025C_1v80 | inv_4 | 567.80 | 1.4998 | 3 | 11 x 13 | 3 | 2.660 | 0.721 |
| extracted | hd | tt_025C_1v80 | inv_8 | 1135.00 | 1.4995 | 3 | 12 x 13 | 3 | 3.219 | 0.695 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 67.63 | 1.5001 | 3 | 9 x 7 | 2 | 1.016 | 0.633 |
| extracted | hd | tt_025C_1v80 | mux2i_2 | 136.90 | 1.4983 | 3 | 9 x 7 | 2 | 0.991 | 0.626 |
| extracted | hd | tt_025C_1v80 | mux2i_4 | 275.80 | 1.5000 | 4 | 9 x 8 | 2 | 1.116 | 0.745 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 140.40 | 1.4994 | 3 | 10 x 9 | 3 | 1.625 | 0.724 |
| extracted | hd | tt_025C_1v80 | nand2_2 | 280.70 | 1.4982 | 3 | 10 x 10 | 3 | 1.541 | 0.660 |
| extracted | hd | tt_025C_1v80 | nand2_4 | 562.40 | 1.5000 | 4 | 10 x 10 | 2 | 1.693 | 0.658 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 138.70 | 1.4994 | 3 | 9 x 8 | 2 | 1.015 | 0.649 |
| extracted | hd | tt_025C_1v80 | nand3_2 | 278.20 | 1.4989 | 3 | 9 x 9 | 2 | 1.152 | 0.657 |
| extracted | hd | tt_025C_1v80 | nand3_4 | 556.10 | 1.4985 | 3 | 9 x 9 | 2 | 1.228 | 0.698 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 70.23 | 1.5000 | 3 | 11 x 8 | 3 | 1.944 | 0.738 |
| extracted | hd | tt_025C_1v80 | nor2_2 | 140.90 | 1.4995 | 3 | 11 x 11 | 3 | 1.979 | 0.685 |
| extracted | hd | tt_025C_1v80 | nor2_4 | 281.70 | 1.4984 | 3 | 10 x 11 | 2 | 2.148 | 0.708 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 66.81 | 1.4998 | 3 | 9 x 7 | 2 | 0.976 | 0.619 |
| extracted | hd | tt_025C_1v80 | o22ai_2 | 136.10 | 1.5000 | 4 | 9 x 7 | 2 | 1.012 | 0.645 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 68.94 | 1.4997 | 3 | 9 x 7 | 2 | 1.371 | 0.573 |
| extracted | hd | tt_025C_1v80 | xnor2_2 | 138.10 | 1.4986 | 3 | 9 x 7 | 2 | 1.416 | 0.680 |
| extracted | hd | tt_025C_1v80 | xnor2_4 | 276.60 | 1.5000 | 4 | 9 x 9 | 2 | 1.511 | 0.709 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 72.15 | 1.4997 | 3 | 10 x 7 | 2 | 1.696 | 0.727 |
| extracted | hd | tt_060C_1v80 | buf_1 | 116.20 | 1.5000 | 3 | 7 x 7 | 1 | 0.709 | 0.709 |
| extracted | hd | tt_060C_1v80 | buf_2 | 294.30 | 1.5000 | 4 | 7 x 7 | 1 | 0.635 | 0.635 |
| extracted | hd | tt_060C_1v80 | inv_1 | 146.90 | 1.5000 | 3 | 10 x 12 | 2 | 1.826 | 0.682 |
| extracted | hd | tt_060C_1v80 | inv_2 | 294.70 | 1.4999 | 3 | 11 x 12 | 2 | 2.076 | 0.749 |
| extracted | hd | tt_060C_1v80 | inv_4 | 589.30 | 1.4998 | 3 | 11 x 12 | 3 | 2.372 | 0.702 |
| extracted | hd | tt_060C_1v80 | inv_8 | 1178.00 | 1.4995 | 3 | 12 x 12 | 3 | 2.898 | 0.739 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 70.30 | 1.5004 | 3 | 9 x 7 | 2 | 0.907 | 0.635 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 145.70 | 1.4994 | 3 | 10 x 8 | 2 | 1.239 | 0.739 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 133.10 | 1.5008 | 3 | 9 x 8 | 2 | 0.960 | 0.620 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 73.08 | 1.5000 | 3 | 10 x 8 | 3 | 1.849 | 0.721 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 69.50 | 1.4998 | 3 | 9 x 7 | 2 | 0.900 | 0.623 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 71.76 | 1.4996 | 3 | 9 x 7 | 2 | 1.269 | 0.575 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 45.78 | 1.5001 | 3 | 9 x 7 | 2 | 1.715 | 0.729 |
| extracted | hdll | tt_025C_1v80 | a21oi_4 | 184.00 | 1.5000 | 4 | 10 x 11 | 3 | 1.679 | 0.593 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 76.27 | 1.5000 | 3 | 7 x 7 | 1 | 0.665 | 0.665 |
| extracted | hdll | tt_025C_1v80 | buf_2 | 198.40 | 1.5000 | 4 | 7 x 7 | 1 | 0.577 | 0.577 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 99.09 | 1.5000 | 3 | 10 x 10 | 3 | 1.690 | 0.746 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 199.00 | 1.4999 | 3 | 11 x 12 | 3 | 2.044 | 0.661 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 397.90 | 1.4998 | 3 | 11 x 12 | 3 | 2.194 | 0.661 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 795.40 | 1.4995 | 3 | 12 x 12 | 3 | 2.620 | 0.641 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 44.04 | 1.5002 | 3 | 8 x 7 | 2 | 0.890 | 0.693 |
| extracted | hdll | tt_025C_1v80 | mux2i_2 | 89.71 | 1.4988 | 3 | 8 x 7 | 2 | 0.873 | 0.664 |
| extracted | hdll | tt_025C_1v80 | mux2i_4 | 181.30 | 1.5000 | 4 | 8 x 7 | 2 | 0.977 | 0.731 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 97.88 | 1.4996 | 3 | 9 x 7 | 2 | 1.294 | 0.708 |
| extracted | hdll | tt_025C_1v80 | nand2_2 | 195.80 | 1.4984 | 3 | 9 x 9 | 3 | 1.443 | 0.693 |
| extracted | hdll | tt_025C_1v80 | nand2_4 | 392.30 | 1.5000 | 4 | 10 x 9 | 2 | 1.421 | 0.726 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 96.12 | 1.4995 | 3 | 8 x 7 | 2 | 0.914 | 0.721 |
| extracted | hdll | tt_025C_1v80 | nand3_2 | 193.10 | 1.4987 | 3 | 9 x 8 | 2 | 1.064 | 0.691 |
| extracted | hdll | tt_025C_1v80 | nand3_4 | 385.90 | 1.4980 | 3 | 9 x 8 | 2 | 1.132 | 0.742 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 46.70 | 1.5000 | 3 | 9 x 7 | 2 | 1.719 | 0.737 |
| extracted | hdll | tt_025C_1v80 | nor2_2 | 93.73 | 1.4996 | 3 | 10 x 7 | 2 | 1.767 | 0.732 |
| extracted | hdll | tt_025C_1v80 | nor2_4 | 187.40 | 1.4983 | 3 | 11 x 11 | 3 | 1.714 | 0.477 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 42.81 | 1.5001 | 3 | 8 x 7 | 2 | 0.849 | 0.715 |
| extracted | hdll | tt_025C_1v80 | o22ai_2 | 88.69 | 1.4981 | 3 | 8 x 7 | 2 | 0.895 | 0.690 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 45.37 | 1.5001 | 3 | 8 x 7 | 2 | 1.102 | 0.665 |
| extracted | hdll | tt_025C_1v80 | xnor2_2 | 90.93 | 1.4990 | 3 | 8 x 7 | 2 | 1.140 | 0.715 |
| extracted | hdll | tt_025C_1v80 | xnor2_4 | 181.70 | 1.4970 | 3 | 9 x 8 | 2 | 1.187 | 0.665 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 45.97 | 1.5001 | 3 | 9 x 7 | 2 | 1.591 | 0.736 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 77.60 | 1.5000 | 3 | 7 x 7 | 1 | 0.652 | 0.652 |
| extracted | hdll | tt_060C_1v80 | buf_2 | 198.80 | 1.5000 | 4 | 7 x 7 | 1 | 0.578 | 0.578 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 99.32 | 1.5000 | 3 | 10 x 10 | 3 | 1.615 | 0.748 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 199.50 | 1.4999 | 3 | 11 x 12 | 3 | 1.849 | 0.642 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 398.80 | 1.4998 | 3 | 12 x 11 | 3 | 2.133 | 0.705 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 797.20 | 1.4994 | 3 | 11 x 11 | 2 | 2.391 | 0.749 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 44.04 | 1.5000 | 3 | 8 x 7 | 2 | 0.846 | 0.696 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 98.09 | 1.4996 | 3 | 9 x 7 | 2 | 1.154 | 0.705 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 96.30 | 1.4996 | 3 | 8 x 7 | 2 | 0.898 | 0.713 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 46.93 | 1.5000 | 3 | 9 x 7 | 2 | 1.609 | 0.741 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 42.84 | 1.5001 | 3 | 8 x 7 | 2 | 0.810 | 0.690 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 45.56 | 1.5001 | 3 | 8 x 7 | 2 | 1.113 | 0.674 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 70.40 | 1.4998 | 3 | 12 x 10 | 3 | 2.504 | 0.669 |
| plain | hd | tt_025C_1v80 | buf_1 | 113.10 | 1.5000 | 3 | 8 x 7 | 2 | 1.069 | 0.666 |
| plain | hd | tt_025C_1v80 | buf_2 | 284.60 | 1.5000 | 4 | 7 x 7 | 1 | 0.725 | 0.725 |
| plain | hd | tt_025C_1v80 | inv_1 | 142.40 | 1.5000 | 3 | 12 x 14 | 3 | 3.052 | 0.692 |
| plain | hd | tt_025C_1v80 | inv_2 | 284.90 | 1.4999 | 3 | 10 x 13 | 3 | 2.500 | 0.749 |
| plain | hd | tt_025C_1v80 | inv_4 | 569.70 | 1.4998 | 3 | 10 x 14 | 3 | 3.616 | 0.737 |
| plain | hd | tt_025C_1v80 | inv_8 | 1139.00 | 1.4994 | 3 | 12 x 15 | 3 | 3.562 | 0.707 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 69.67 | 1.5000 | 3 | 9 x 7 | 2 | 1.273 | 0.685 |
| plain | hd | tt_025C_1v80 | nand2_1 | 141.40 | 1.4995 | 3 | 12 x 12 | 3 | 1.947 | 0.725 |
| plain | hd | tt_025C_1v80 | nand3_1 | 140.50 | 1.4993 | 3 | 10 x 10 | 3 | 1.682 | 0.724 |
| plain | hd | tt_025C_1v80 | nor2_1 | 71.15 | 1.5000 | 3 | 12 x 10 | 3 | 2.587 | 0.676 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 68.63 | 1.4998 | 3 | 9 x 7 | 2 | 1.276 | 0.687 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 70.26 | 1.4998 | 3 | 10 x 8 | 3 | 2.091 | 0.728 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 54.39 | 1.4999 | 3 | 10 x 7 | 2 | 1.433 | 0.633 |
| plain | hdll | tt_025C_1v80 | buf_1 | 87.80 | 1.5000 | 3 | 7 x 7 | 1 | 0.710 | 0.710 |
| plain | hdll | tt_025C_1v80 | buf_2 | 230.10 | 1.5000 | 4 | 7 x 7 | 1 | 0.604 | 0.604 |
| plain | hdll | tt_025C_1v80 | inv_1 | 115.30 | 1.5000 | 3 | 10 x 12 | 3 | 1.506 | 0.599 |
| plain | hdll | tt_025C_1v80 | inv_2 | 230.50 | 1.4999 | 3 | 11 x 12 | 2 | 1.716 | 0.602 |
| plain | hdll | tt_025C_1v80 | inv_4 | 460.90 | 1.4997 | 3 | 10 x 12 | 3 | 1.681 | 0.641 |
| plain | hdll | tt_025C_1v80 | inv_8 | 921.50 | 1.4991 | 3 | 10 x 12 | 3 | 1.923 | 0.699 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 53.38 | 1.5000 | 3 | 8 x 7 | 2 | 0.798 | 0.690 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 114.30 | 1.4996 | 3 | 11 x 9 | 2 | 1.061 | 0.674 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 102.40 | 1.4999 | 3 | 10 x 8 | 2 | 0.938 | 0.654 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 55.09 | 1.5000 | 3 | 11 x 7 | 3 | 1.472 | 0.705 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 52.41 | 1.5000 | 3 | 9 x 7 | 2 | 0.793 | 0.689 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 54.26 | 1.4999 | 3 | 8 x 7 | 2 | 0.966 | 0.714 |
