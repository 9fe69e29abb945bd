# Simulation cost

Written by scripts/cost_report.tcl (make cost); do not edit.

Every tran line of a deck is followed by `rusage trantime tranpoints rejected`, and the figures ngspice prints there are summed per deck. Timepoints are the points ngspice accepted, and rejected points are steps it tried and cut back. The seconds are ngspice's own transient analysis time, without circuit loading and measurements. It counts time the process waited for a core as well, so it depends on the machine's load, and the timepoints do not. A deck answered from the cache shows the figures of the run that filled the cache.

## Arc decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 600 | 592144 | 986.9 | 2820 | 0 | 65.310 |
| extracted | hd | tt_025C_1v80 | buf_1 | 102 | 102672 | 1006.6 | 2638 | 0 | 7.977 |
| extracted | hd | tt_025C_1v80 | inv_1 | 254 | 227882 | 897.2 | 2594 | 0 | 11.423 |
| extracted | hd | tt_025C_1v80 | inv_2 | 302 | 280562 | 929.0 | 2529 | 0 | 21.643 |
| extracted | hd | tt_025C_1v80 | inv_4 | 276 | 272648 | 987.9 | 2548 | 0 | 35.977 |
| extracted | hd | tt_025C_1v80 | inv_8 | 302 | 298266 | 987.6 | 2688 | 0 | 71.215 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 464 | 509128 | 1097.3 | 2997 | 0 | 90.944 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 340 | 312456 | 919.0 | 2656 | 0 | 28.396 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 402 | 409170 | 1017.8 | 2760 | 0 | 47.697 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 332 | 314756 | 948.1 | 2722 | 0 | 27.024 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 696 | 776256 | 1115.3 | 3044 | 0 | 116.325 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 464 | 476920 | 1027.8 | 2819 | 0 | 77.252 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 520 | 519120 | 998.3 | 2808 | 0 | 59.556 |
| extracted | hd | tt_060C_1v80 | buf_1 | 88 | 90722 | 1030.9 | 2661 | 0 | 8.447 |
| extracted | hd | tt_060C_1v80 | inv_1 | 230 | 208314 | 905.7 | 2596 | 0 | 12.689 |
| extracted | hd | tt_060C_1v80 | inv_2 | 254 | 238458 | 938.8 | 2530 | 0 | 18.149 |
| extracted | hd | tt_060C_1v80 | inv_4 | 254 | 247180 | 973.1 | 2549 | 0 | 31.804 |
| extracted | hd | tt_060C_1v80 | inv_8 | 278 | 273438 | 983.6 | 2686 | 0 | 60.919 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 464 | 511200 | 1101.7 | 3004 | 0 | 83.471 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 300 | 286624 | 955.4 | 2659 | 0 | 28.199 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 402 | 407994 | 1014.9 | 2755 | 0 | 45.566 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 300 | 286104 | 953.7 | 2726 | 0 | 22.799 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 696 | 779580 | 1120.1 | 3052 | 0 | 107.463 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 464 | 478680 | 1031.6 | 2824 | 0 | 74.558 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 464 | 491640 | 1059.6 | 2930 | 0 | 50.765 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 88 | 90860 | 1032.5 | 2709 | 0 | 6.659 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 190 | 177534 | 934.4 | 2636 | 0 | 9.664 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 254 | 239818 | 944.2 | 2696 | 0 | 17.546 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 254 | 249132 | 980.8 | 2588 | 0 | 31.855 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 278 | 283008 | 1018.0 | 3716 | 0 | 59.552 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 408 | 493904 | 1210.5 | 3244 | 0 | 78.981 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 232 | 233676 | 1007.2 | 2735 | 0 | 17.005 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 306 | 332700 | 1087.3 | 2856 | 0 | 36.900 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 232 | 235636 | 1015.7 | 2818 | 0 | 17.951 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 612 | 767148 | 1253.5 | 3463 | 0 | 97.876 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 408 | 453184 | 1110.7 | 2948 | 0 | 67.379 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 464 | 495376 | 1067.6 | 2951 | 0 | 44.355 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 88 | 90966 | 1033.7 | 2710 | 0 | 6.980 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 190 | 177568 | 934.6 | 2637 | 0 | 8.641 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 254 | 239866 | 944.4 | 2696 | 0 | 16.994 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 254 | 248276 | 977.5 | 2588 | 0 | 28.744 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 232 | 244564 | 1054.2 | 3716 | 0 | 50.140 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 408 | 497104 | 1218.4 | 3276 | 0 | 61.989 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 232 | 233736 | 1007.5 | 2735 | 0 | 20.757 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 306 | 332754 | 1087.4 | 2856 | 0 | 35.667 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 232 | 237544 | 1023.9 | 2838 | 0 | 18.281 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 612 | 776856 | 1269.4 | 3526 | 0 | 86.576 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 408 | 456600 | 1119.1 | 2969 | 0 | 60.156 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 920 | 800744 | 870.4 | 2798 | 0 | 75.078 |
| plain | hd | tt_025C_1v80 | buf_1 | 102 | 99330 | 973.8 | 2561 | 0 | 6.755 |
| plain | hd | tt_025C_1v80 | inv_1 | 326 | 290348 | 890.6 | 2531 | 0 | 12.360 |
| plain | hd | tt_025C_1v80 | inv_2 | 250 | 230360 | 921.4 | 2506 | 0 | 15.107 |
| plain | hd | tt_025C_1v80 | inv_4 | 270 | 258060 | 955.8 | 2532 | 0 | 28.907 |
| plain | hd | tt_025C_1v80 | inv_8 | 350 | 340314 | 972.3 | 2551 | 0 | 65.319 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 464 | 471288 | 1015.7 | 2787 | 0 | 65.401 |
| plain | hd | tt_025C_1v80 | nand2_1 | 556 | 495704 | 891.6 | 2594 | 0 | 33.194 |
| plain | hd | tt_025C_1v80 | nand3_1 | 570 | 512166 | 898.5 | 2656 | 0 | 46.710 |
| plain | hd | tt_025C_1v80 | nor2_1 | 460 | 389748 | 847.3 | 2707 | 0 | 29.303 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 696 | 733164 | 1053.4 | 2884 | 0 | 86.895 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 600 | 576768 | 961.3 | 2688 | 0 | 78.785 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 520 | 500576 | 962.6 | 2758 | 0 | 50.726 |
| plain | hdll | tt_025C_1v80 | buf_1 | 88 | 86994 | 988.6 | 2603 | 0 | 5.852 |
| plain | hdll | tt_025C_1v80 | inv_1 | 230 | 204374 | 888.6 | 2569 | 0 | 8.155 |
| plain | hdll | tt_025C_1v80 | inv_2 | 254 | 236602 | 931.5 | 2568 | 0 | 10.220 |
| plain | hdll | tt_025C_1v80 | inv_4 | 230 | 227580 | 989.5 | 2553 | 0 | 9.455 |
| plain | hdll | tt_025C_1v80 | inv_8 | 230 | 234508 | 1019.6 | 2869 | 0 | 11.128 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 408 | 445944 | 1093.0 | 2897 | 0 | 68.051 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 376 | 334912 | 890.7 | 2622 | 0 | 25.190 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 450 | 435450 | 967.7 | 2689 | 0 | 41.235 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 288 | 262828 | 912.6 | 2698 | 0 | 18.650 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 696 | 776748 | 1116.0 | 3015 | 0 | 96.824 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 408 | 425552 | 1043.0 | 2778 | 0 | 64.993 |

## Capacitance decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 25 | 28300 | 1132.0 | 1132 | 0 | 7.130 |
| extracted | hd | tt_025C_1v80 | buf_1 | 5 | 7185 | 1437.0 | 1437 | 0 | 0.858 |
| extracted | hd | tt_025C_1v80 | inv_1 | 5 | 4555 | 911.0 | 911 | 0 | 0.415 |
| extracted | hd | tt_025C_1v80 | inv_2 | 5 | 11350 | 2270.0 | 2270 | 0 | 1.403 |
| extracted | hd | tt_025C_1v80 | inv_4 | 5 | 16015 | 3203.0 | 3203 | 0 | 3.390 |
| extracted | hd | tt_025C_1v80 | inv_8 | 5 | 13695 | 2739.0 | 2739 | 0 | 5.209 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 30 | 33600 | 1120.0 | 1120 | 0 | 12.359 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 10 | 9090 | 909.0 | 909 | 0 | 1.446 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 15 | 9540 | 636.0 | 636 | 0 | 2.403 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 10 | 11380 | 1138.0 | 1138 | 0 | 1.993 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 60 | 66720 | 1112.0 | 1112 | 0 | 23.560 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 20 | 22560 | 1128.0 | 1128 | 0 | 8.815 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 25 | 28850 | 1154.0 | 1154 | 0 | 6.166 |
| extracted | hd | tt_060C_1v80 | buf_1 | 5 | 6005 | 1201.0 | 1201 | 0 | 1.513 |
| extracted | hd | tt_060C_1v80 | inv_1 | 5 | 4640 | 928.0 | 928 | 0 | 0.551 |
| extracted | hd | tt_060C_1v80 | inv_2 | 5 | 5450 | 1090.0 | 1090 | 0 | 0.788 |
| extracted | hd | tt_060C_1v80 | inv_4 | 5 | 7735 | 1547.0 | 1547 | 0 | 2.329 |
| extracted | hd | tt_060C_1v80 | inv_8 | 5 | 9965 | 1993.0 | 1993 | 0 | 4.653 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 30 | 34200 | 1140.0 | 1140 | 0 | 14.356 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 10 | 6460 | 646.0 | 646 | 0 | 1.095 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 15 | 9390 | 626.0 | 626 | 0 | 2.230 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 10 | 11620 | 1162.0 | 1162 | 0 | 2.170 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 60 | 68040 | 1134.0 | 1134 | 0 | 21.273 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 20 | 23040 | 1152.0 | 1152 | 0 | 7.654 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 25 | 28200 | 1128.0 | 1128 | 0 | 6.183 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 5 | 6195 | 1239.0 | 1239 | 0 | 1.461 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 5 | 8260 | 1652.0 | 1652 | 0 | 0.997 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 5 | 5875 | 1175.0 | 1175 | 0 | 0.791 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 5 | 8180 | 1636.0 | 1636 | 0 | 2.148 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 5 | 10570 | 2114.0 | 2114 | 0 | 5.068 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 30 | 33240 | 1108.0 | 1108 | 0 | 11.397 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 10 | 16400 | 1640.0 | 1640 | 0 | 3.408 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 15 | 24390 | 1626.0 | 1626 | 0 | 5.787 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 10 | 11400 | 1140.0 | 1140 | 0 | 2.090 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 60 | 65520 | 1092.0 | 1092 | 0 | 16.421 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 20 | 22480 | 1124.0 | 1124 | 0 | 5.863 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 25 | 28250 | 1130.0 | 1130 | 0 | 6.865 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 5 | 6260 | 1252.0 | 1252 | 0 | 0.874 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 5 | 8260 | 1652.0 | 1652 | 0 | 0.723 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 5 | 5875 | 1175.0 | 1175 | 0 | 0.806 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 5 | 8190 | 1638.0 | 1638 | 0 | 1.538 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 5 | 9810 | 1962.0 | 1962 | 0 | 3.797 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 30 | 33240 | 1108.0 | 1108 | 0 | 13.258 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 10 | 16420 | 1642.0 | 1642 | 0 | 2.602 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 15 | 24435 | 1629.0 | 1629 | 0 | 4.928 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 10 | 11420 | 1142.0 | 1142 | 0 | 1.627 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 60 | 65640 | 1094.0 | 1094 | 0 | 18.234 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 20 | 22520 | 1126.0 | 1126 | 0 | 7.308 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 25 | 28500 | 1140.0 | 1140 | 0 | 5.324 |
| plain | hd | tt_025C_1v80 | buf_1 | 5 | 7195 | 1439.0 | 1439 | 0 | 1.138 |
| plain | hd | tt_025C_1v80 | inv_1 | 5 | 8070 | 1614.0 | 1614 | 0 | 0.877 |
| plain | hd | tt_025C_1v80 | inv_2 | 5 | 11370 | 2274.0 | 2274 | 0 | 1.643 |
| plain | hd | tt_025C_1v80 | inv_4 | 5 | 10325 | 2065.0 | 2065 | 0 | 2.437 |
| plain | hd | tt_025C_1v80 | inv_8 | 5 | 13705 | 2741.0 | 2741 | 0 | 4.699 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 30 | 34080 | 1136.0 | 1136 | 0 | 9.819 |
| plain | hd | tt_025C_1v80 | nand2_1 | 10 | 16100 | 1610.0 | 1610 | 0 | 2.412 |
| plain | hd | tt_025C_1v80 | nand3_1 | 15 | 13635 | 909.0 | 909 | 0 | 2.573 |
| plain | hd | tt_025C_1v80 | nor2_1 | 10 | 11480 | 1148.0 | 1148 | 0 | 1.544 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 60 | 67560 | 1126.0 | 1126 | 0 | 15.903 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 20 | 27440 | 1372.0 | 1372 | 0 | 6.818 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 25 | 30825 | 1233.0 | 1233 | 0 | 5.328 |
| plain | hdll | tt_025C_1v80 | buf_1 | 5 | 6650 | 1330.0 | 1330 | 0 | 0.873 |
| plain | hdll | tt_025C_1v80 | inv_1 | 5 | 8895 | 1779.0 | 1779 | 0 | 0.876 |
| plain | hdll | tt_025C_1v80 | inv_2 | 5 | 6195 | 1239.0 | 1239 | 0 | 0.472 |
| plain | hdll | tt_025C_1v80 | inv_4 | 5 | 8655 | 1731.0 | 1731 | 0 | 0.918 |
| plain | hdll | tt_025C_1v80 | inv_8 | 5 | 11150 | 2230.0 | 2230 | 0 | 1.139 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 30 | 36570 | 1219.0 | 1219 | 0 | 9.812 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 10 | 9560 | 956.0 | 956 | 0 | 1.199 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 15 | 10545 | 703.0 | 703 | 0 | 1.918 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 10 | 11490 | 1149.0 | 1149 | 0 | 1.653 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 60 | 73740 | 1229.0 | 1229 | 0 | 16.640 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 20 | 24540 | 1227.0 | 1227 | 0 | 6.713 |

## Probe decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 50 | 57560 | 1151.2 | 2488 | 0 | 6.553 |
| extracted | hd | tt_025C_1v80 | buf_1 | 10 | 10484 | 1048.4 | 2446 | 0 | 0.642 |
| extracted | hd | tt_025C_1v80 | inv_1 | 10 | 10642 | 1064.2 | 2436 | 0 | 0.477 |
| extracted | hd | tt_025C_1v80 | inv_2 | 10 | 11460 | 1146.0 | 2436 | 0 | 0.473 |
| extracted | hd | tt_025C_1v80 | inv_4 | 10 | 13504 | 1350.4 | 2436 | 0 | 1.055 |
| extracted | hd | tt_025C_1v80 | inv_8 | 10 | 16366 | 1636.6 | 3338 | 0 | 2.884 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 60 | 71616 | 1193.6 | 2523 | 0 | 12.097 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 20 | 21364 | 1068.2 | 2446 | 0 | 1.662 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 30 | 34458 | 1148.6 | 2462 | 0 | 3.191 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 20 | 22568 | 1128.4 | 2468 | 0 | 1.206 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 120 | 145608 | 1213.4 | 2532 | 0 | 19.688 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 40 | 44864 | 1121.6 | 2488 | 0 | 7.069 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 50 | 55280 | 1105.6 | 2484 | 0 | 5.907 |
| extracted | hd | tt_060C_1v80 | buf_1 | 10 | 10610 | 1061.0 | 2449 | 0 | 0.918 |
| extracted | hd | tt_060C_1v80 | inv_1 | 10 | 10556 | 1055.6 | 2436 | 0 | 0.712 |
| extracted | hd | tt_060C_1v80 | inv_2 | 10 | 11528 | 1152.8 | 2436 | 0 | 0.703 |
| extracted | hd | tt_060C_1v80 | inv_4 | 10 | 13644 | 1364.4 | 2436 | 0 | 1.487 |
| extracted | hd | tt_060C_1v80 | inv_8 | 10 | 16618 | 1661.8 | 3459 | 0 | 4.028 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 60 | 71592 | 1193.2 | 2523 | 0 | 11.234 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 20 | 21772 | 1088.6 | 2446 | 0 | 1.724 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 30 | 34248 | 1141.6 | 2462 | 0 | 3.416 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 20 | 22184 | 1109.2 | 2468 | 0 | 1.761 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 120 | 145560 | 1213.0 | 2532 | 0 | 19.987 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 40 | 44848 | 1121.2 | 2488 | 0 | 6.208 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 50 | 58960 | 1179.2 | 2524 | 0 | 5.807 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 10 | 10330 | 1033.0 | 2464 | 0 | 0.719 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 10 | 10406 | 1040.6 | 2447 | 0 | 0.558 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 10 | 11176 | 1117.6 | 2447 | 0 | 0.615 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 10 | 13114 | 1311.4 | 2447 | 0 | 1.298 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 10 | 16644 | 1664.4 | 3579 | 0 | 3.399 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 60 | 78144 | 1302.4 | 2584 | 0 | 9.734 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 20 | 21600 | 1080.0 | 2464 | 0 | 1.526 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 30 | 33300 | 1110.0 | 2485 | 0 | 3.212 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 20 | 22540 | 1127.0 | 2498 | 0 | 1.840 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 120 | 162792 | 1356.6 | 2609 | 0 | 18.053 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 40 | 47480 | 1187.0 | 2528 | 0 | 5.504 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 50 | 59390 | 1187.8 | 2528 | 0 | 6.385 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 10 | 10346 | 1034.6 | 2464 | 0 | 0.546 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 10 | 10408 | 1040.8 | 2447 | 0 | 0.387 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 10 | 11180 | 1118.0 | 2447 | 0 | 0.694 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 10 | 12602 | 1260.2 | 2447 | 0 | 1.223 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 10 | 16508 | 1650.8 | 3587 | 0 | 2.645 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 60 | 78672 | 1311.2 | 2588 | 0 | 11.225 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 20 | 21608 | 1080.4 | 2464 | 0 | 1.421 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 30 | 33306 | 1110.2 | 2485 | 0 | 3.139 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 20 | 22712 | 1135.6 | 2503 | 0 | 1.225 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 120 | 164880 | 1374.0 | 2618 | 0 | 20.337 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 40 | 47816 | 1195.4 | 2532 | 0 | 6.283 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 50 | 53540 | 1070.8 | 2462 | 0 | 4.685 |
| plain | hd | tt_025C_1v80 | buf_1 | 10 | 10126 | 1012.6 | 2433 | 0 | 0.528 |
| plain | hd | tt_025C_1v80 | inv_1 | 10 | 10338 | 1033.8 | 2427 | 0 | 0.438 |
| plain | hd | tt_025C_1v80 | inv_2 | 10 | 11058 | 1105.8 | 2430 | 0 | 0.845 |
| plain | hd | tt_025C_1v80 | inv_4 | 10 | 12882 | 1288.2 | 2433 | 0 | 1.176 |
| plain | hd | tt_025C_1v80 | inv_8 | 10 | 15636 | 1563.6 | 2984 | 0 | 3.184 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 60 | 66480 | 1108.0 | 2481 | 0 | 8.232 |
| plain | hd | tt_025C_1v80 | nand2_1 | 20 | 21340 | 1067.0 | 2436 | 0 | 1.310 |
| plain | hd | tt_025C_1v80 | nand3_1 | 30 | 32514 | 1083.8 | 2446 | 0 | 2.719 |
| plain | hd | tt_025C_1v80 | nor2_1 | 20 | 20876 | 1043.8 | 2449 | 0 | 1.573 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 120 | 137712 | 1147.6 | 2500 | 0 | 14.990 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 40 | 44576 | 1114.4 | 2462 | 0 | 6.475 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 50 | 54060 | 1081.2 | 2481 | 0 | 3.842 |
| plain | hdll | tt_025C_1v80 | buf_1 | 10 | 9976 | 997.6 | 2443 | 0 | 0.593 |
| plain | hdll | tt_025C_1v80 | inv_1 | 10 | 10186 | 1018.6 | 2434 | 0 | 0.336 |
| plain | hdll | tt_025C_1v80 | inv_2 | 10 | 11004 | 1100.4 | 2439 | 0 | 0.716 |
| plain | hdll | tt_025C_1v80 | inv_4 | 10 | 12596 | 1259.6 | 2439 | 0 | 0.456 |
| plain | hdll | tt_025C_1v80 | inv_8 | 10 | 15674 | 1567.4 | 2948 | 0 | 0.652 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 60 | 68568 | 1142.8 | 2511 | 0 | 7.428 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 20 | 20316 | 1015.8 | 2443 | 0 | 1.107 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 30 | 31278 | 1042.6 | 2456 | 0 | 2.428 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 20 | 21096 | 1054.8 | 2468 | 0 | 1.403 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 120 | 143544 | 1196.2 | 2537 | 0 | 14.190 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 40 | 43592 | 1089.8 | 2485 | 0 | 4.975 |

## Chain decks

| kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | a21oi_1 | 21 | 22354 | 1064.5 | 1216 | 0 | 34.154 |
| hd | tt_025C_1v80 | buf_1 | 7 | 8674 | 1239.1 | 1380 | 0 | 5.292 |
| hd | tt_025C_1v80 | inv_1 | 7 | 6430 | 918.6 | 1001 | 0 | 1.779 |
| hd | tt_025C_1v80 | inv_2 | 7 | 6482 | 926.0 | 1016 | 0 | 3.353 |
| hd | tt_025C_1v80 | inv_4 | 7 | 6487 | 926.7 | 1023 | 0 | 8.963 |
| hd | tt_025C_1v80 | inv_8 | 7 | 6504 | 929.1 | 1024 | 0 | 25.691 |
| hd | tt_025C_1v80 | mux2i_1 | 42 | 45183 | 1075.8 | 1586 | 0 | 161.982 |
| hd | tt_025C_1v80 | nand2_1 | 14 | 10317 | 736.9 | 885 | 0 | 7.323 |
| hd | tt_025C_1v80 | nand3_1 | 21 | 12525 | 596.4 | 725 | 0 | 14.357 |
| hd | tt_025C_1v80 | nor2_1 | 14 | 16694 | 1192.4 | 1310 | 0 | 9.716 |
| hd | tt_025C_1v80 | o22ai_1 | 42 | 47240 | 1124.8 | 1418 | 0 | 128.890 |
| hd | tt_025C_1v80 | xnor2_1 | 28 | 26959 | 962.8 | 1273 | 0 | 76.764 |
| hd | tt_060C_1v80 | a21oi_1 | 21 | 20697 | 985.6 | 1107 | 0 | 35.326 |
| hd | tt_060C_1v80 | buf_1 | 7 | 8100 | 1157.1 | 1309 | 0 | 8.027 |
| hd | tt_060C_1v80 | inv_1 | 7 | 6058 | 865.4 | 944 | 0 | 2.177 |
| hd | tt_060C_1v80 | inv_2 | 7 | 6105 | 872.1 | 958 | 0 | 6.961 |
| hd | tt_060C_1v80 | inv_4 | 7 | 6119 | 874.1 | 963 | 0 | 11.748 |
| hd | tt_060C_1v80 | inv_8 | 7 | 6117 | 873.9 | 964 | 0 | 24.202 |
| hd | tt_060C_1v80 | mux2i_1 | 42 | 41391 | 985.5 | 1418 | 0 | 150.521 |
| hd | tt_060C_1v80 | nand2_1 | 14 | 9493 | 678.1 | 814 | 0 | 9.488 |
| hd | tt_060C_1v80 | nand3_1 | 21 | 11907 | 567.0 | 662 | 0 | 16.753 |
| hd | tt_060C_1v80 | nor2_1 | 14 | 15707 | 1121.9 | 1240 | 0 | 12.109 |
| hd | tt_060C_1v80 | o22ai_1 | 42 | 43298 | 1030.9 | 1293 | 0 | 114.238 |
| hd | tt_060C_1v80 | xnor2_1 | 28 | 24679 | 881.4 | 1175 | 0 | 77.150 |
| hdll | tt_025C_1v80 | a21oi_1 | 21 | 24011 | 1143.4 | 1305 | 0 | 44.173 |
| hdll | tt_025C_1v80 | buf_1 | 7 | 9471 | 1353.0 | 1488 | 0 | 9.759 |
| hdll | tt_025C_1v80 | inv_1 | 7 | 6786 | 969.4 | 1056 | 0 | 3.110 |
| hdll | tt_025C_1v80 | inv_2 | 7 | 6849 | 978.4 | 1086 | 0 | 6.717 |
| hdll | tt_025C_1v80 | inv_4 | 7 | 6859 | 979.9 | 1089 | 0 | 15.640 |
| hdll | tt_025C_1v80 | inv_8 | 7 | 6870 | 981.4 | 1091 | 0 | 42.551 |
| hdll | tt_025C_1v80 | mux2i_1 | 42 | 48896 | 1164.2 | 1751 | 0 | 147.667 |
| hdll | tt_025C_1v80 | nand2_1 | 14 | 10901 | 778.6 | 932 | 0 | 11.917 |
| hdll | tt_025C_1v80 | nand3_1 | 21 | 13275 | 632.1 | 770 | 0 | 22.884 |
| hdll | tt_025C_1v80 | nor2_1 | 14 | 17831 | 1273.6 | 1412 | 0 | 20.111 |
| hdll | tt_025C_1v80 | o22ai_1 | 42 | 50991 | 1214.1 | 1540 | 0 | 116.379 |
| hdll | tt_025C_1v80 | xnor2_1 | 28 | 28817 | 1029.2 | 1384 | 0 | 88.377 |
| hdll | tt_060C_1v80 | a21oi_1 | 21 | 22614 | 1076.9 | 1209 | 0 | 31.660 |
| hdll | tt_060C_1v80 | buf_1 | 7 | 8875 | 1267.9 | 1411 | 0 | 10.683 |
| hdll | tt_060C_1v80 | inv_1 | 7 | 6490 | 927.1 | 1010 | 0 | 3.215 |
| hdll | tt_060C_1v80 | inv_2 | 7 | 6552 | 936.0 | 1042 | 0 | 7.612 |
| hdll | tt_060C_1v80 | inv_4 | 7 | 6559 | 937.0 | 1042 | 0 | 13.910 |
| hdll | tt_060C_1v80 | inv_8 | 7 | 6552 | 936.0 | 1041 | 0 | 37.184 |
| hdll | tt_060C_1v80 | mux2i_1 | 42 | 45690 | 1087.9 | 1609 | 0 | 97.067 |
| hdll | tt_060C_1v80 | nand2_1 | 14 | 10238 | 731.3 | 873 | 0 | 9.931 |
| hdll | tt_060C_1v80 | nand3_1 | 21 | 12424 | 591.6 | 720 | 0 | 19.069 |
| hdll | tt_060C_1v80 | nor2_1 | 14 | 17001 | 1214.4 | 1352 | 0 | 16.366 |
| hdll | tt_060C_1v80 | o22ai_1 | 42 | 47632 | 1134.1 | 1434 | 0 | 79.846 |
| hdll | tt_060C_1v80 | xnor2_1 | 28 | 26950 | 962.5 | 1304 | 0 | 65.198 |

## Ring-oscillator decks

| kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | 1 | 5251 | 5251.0 | 5251 | 0 | 0.740 |
| hd | tt_060C_1v80 | 1 | 4931 | 4931.0 | 4931 | 0 | 0.933 |
| hdll | tt_025C_1v80 | 1 | 5594 | 5594.0 | 5594 | 0 | 0.573 |
| hdll | tt_060C_1v80 | 1 | 5316 | 5316.0 | 5316 | 0 | 0.474 |

## Path decks

| kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | 1 | 1421 | 1421.0 | 1421 | 0 | 65.784 |
| hd | tt_060C_1v80 | 1 | 1346 | 1346.0 | 1346 | 0 | 65.533 |
| hdll | tt_025C_1v80 | 1 | 1439 | 1439.0 | 1439 | 0 | 68.154 |
| hdll | tt_060C_1v80 | 1 | 1383 | 1383.0 | 1383 | 0 | 68.014 |

## Totals

| deck kind | decks | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Arc decks | 72 | 25932 | 26349786 | 1016.1 | 3716 | 0 | 3040.512 |
| Capacitance decks | 72 | 1170 | 1418690 | 1212.6 | 3203 | 0 | 360.662 |
| Probe decks | 72 | 2340 | 2773816 | 1185.4 | 3587 | 0 | 307.138 |
| Chain decks | 48 | 868 | 864654 | 996.1 | 1751 | 0 | 1867.992 |
| Ring-oscillator decks | 4 | 4 | 21092 | 5273.0 | 5594 | 0 | 2.720 |
| Path decks | 4 | 4 | 5589 | 1397.2 | 1439 | 0 | 267.486 |
| all decks | 272 | 30318 | 31433627 | 1036.8 | 5594 | 0 | 5846.510 |
