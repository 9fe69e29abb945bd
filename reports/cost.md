# Simulation cost

Written by scripts/cost_report.tcl (make cost); do not edit.

Every tran line of a deck is followed by `rusage trantime tranpoints rejected`, and the figures ngspice prints there are summed per deck. Timepoints are the points ngspice accepted, and rejected points are steps it tried and cut back. The seconds are ngspice's own transient analysis time, without circuit loading and measurements. It counts time the process waited for a core as well, so it depends on the machine's load, and the timepoints do not. A deck answered from the cache shows the figures of the run that filled the cache.

## Arc decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 600 | 355104 | 591.8 | 1591 | 0 | 29.634 |
| extracted | hd | tt_025C_1v80 | buf_1 | 102 | 57296 | 561.7 | 1477 | 0 | 3.917 |
| extracted | hd | tt_025C_1v80 | inv_1 | 254 | 129060 | 508.1 | 1419 | 0 | 5.726 |
| extracted | hd | tt_025C_1v80 | inv_2 | 302 | 158648 | 525.3 | 1531 | 0 | 10.759 |
| extracted | hd | tt_025C_1v80 | inv_4 | 276 | 155614 | 563.8 | 2079 | 0 | 15.098 |
| extracted | hd | tt_025C_1v80 | inv_8 | 302 | 172946 | 572.7 | 2363 | 0 | 29.530 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 464 | 310240 | 668.6 | 1714 | 0 | 38.270 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 340 | 180980 | 532.3 | 1461 | 0 | 11.688 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 402 | 240468 | 598.2 | 1532 | 0 | 20.669 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 332 | 185068 | 557.4 | 1533 | 0 | 11.795 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 696 | 476496 | 684.6 | 1754 | 0 | 52.775 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 464 | 282944 | 609.8 | 1593 | 0 | 31.819 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 520 | 309936 | 596.0 | 1609 | 0 | 21.858 |
| extracted | hd | tt_060C_1v80 | buf_1 | 88 | 51094 | 580.6 | 1496 | 0 | 3.170 |
| extracted | hd | tt_060C_1v80 | inv_1 | 230 | 117782 | 512.1 | 1435 | 0 | 5.209 |
| extracted | hd | tt_060C_1v80 | inv_2 | 254 | 134638 | 530.1 | 1510 | 0 | 7.410 |
| extracted | hd | tt_060C_1v80 | inv_4 | 254 | 139796 | 550.4 | 2137 | 0 | 12.221 |
| extracted | hd | tt_060C_1v80 | inv_8 | 278 | 157302 | 565.8 | 2341 | 0 | 24.503 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 464 | 311448 | 671.2 | 1736 | 0 | 32.055 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 300 | 165176 | 550.6 | 1477 | 0 | 10.152 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 402 | 238188 | 592.5 | 1565 | 0 | 17.001 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 300 | 168284 | 560.9 | 1551 | 0 | 11.212 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 696 | 477636 | 686.3 | 1775 | 0 | 39.703 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 464 | 282920 | 609.7 | 1611 | 0 | 26.349 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 464 | 301536 | 649.9 | 1801 | 0 | 18.080 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 88 | 52956 | 601.8 | 1536 | 0 | 3.082 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 190 | 104522 | 550.1 | 1472 | 0 | 3.194 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 254 | 140086 | 551.5 | 1507 | 0 | 5.984 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 254 | 147110 | 579.2 | 1913 | 0 | 11.258 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 278 | 168420 | 605.8 | 3090 | 0 | 20.643 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 408 | 308528 | 756.2 | 2161 | 0 | 28.523 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 232 | 139308 | 600.5 | 1525 | 0 | 6.985 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 306 | 203478 | 665.0 | 1618 | 0 | 12.273 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 232 | 141984 | 612.0 | 1639 | 0 | 9.998 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 612 | 485340 | 793.0 | 2340 | 0 | 36.682 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 408 | 275968 | 676.4 | 1820 | 0 | 22.881 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 464 | 303384 | 653.8 | 1830 | 0 | 16.896 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 88 | 53294 | 605.6 | 1560 | 0 | 2.257 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 190 | 104482 | 549.9 | 1492 | 0 | 2.972 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 254 | 140058 | 551.4 | 1527 | 0 | 6.078 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 254 | 146926 | 578.4 | 1929 | 0 | 9.900 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 232 | 146344 | 630.8 | 3109 | 0 | 17.783 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 408 | 312424 | 765.7 | 2211 | 0 | 25.800 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 232 | 139384 | 600.8 | 1545 | 0 | 6.264 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 306 | 204036 | 666.8 | 1640 | 0 | 12.551 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 232 | 142732 | 615.2 | 1664 | 0 | 5.806 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 612 | 491076 | 802.4 | 2390 | 0 | 31.911 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 408 | 278016 | 681.4 | 1849 | 0 | 21.440 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 920 | 468392 | 509.1 | 1620 | 0 | 40.307 |
| plain | hd | tt_025C_1v80 | buf_1 | 102 | 53624 | 525.7 | 1411 | 0 | 2.683 |
| plain | hd | tt_025C_1v80 | inv_1 | 326 | 163638 | 502.0 | 1377 | 0 | 6.400 |
| plain | hd | tt_025C_1v80 | inv_2 | 250 | 129620 | 518.5 | 1411 | 0 | 7.716 |
| plain | hd | tt_025C_1v80 | inv_4 | 270 | 145330 | 538.3 | 1875 | 0 | 13.973 |
| plain | hd | tt_025C_1v80 | inv_8 | 350 | 192902 | 551.1 | 2105 | 0 | 33.095 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 464 | 278384 | 600.0 | 1571 | 0 | 29.575 |
| plain | hd | tt_025C_1v80 | nand2_1 | 556 | 284896 | 512.4 | 1411 | 0 | 15.887 |
| plain | hd | tt_025C_1v80 | nand3_1 | 570 | 294516 | 516.7 | 1446 | 0 | 19.671 |
| plain | hd | tt_025C_1v80 | nor2_1 | 460 | 225408 | 490.0 | 1561 | 0 | 11.918 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 696 | 437820 | 629.1 | 1634 | 0 | 41.725 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 600 | 335352 | 558.9 | 1503 | 0 | 41.574 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 520 | 298848 | 574.7 | 1583 | 0 | 24.417 |
| plain | hdll | tt_025C_1v80 | buf_1 | 88 | 49492 | 562.4 | 1479 | 0 | 2.668 |
| plain | hdll | tt_025C_1v80 | inv_1 | 230 | 118274 | 514.2 | 1444 | 0 | 3.687 |
| plain | hdll | tt_025C_1v80 | inv_2 | 254 | 135994 | 535.4 | 1452 | 0 | 5.071 |
| plain | hdll | tt_025C_1v80 | inv_4 | 230 | 131832 | 573.2 | 1837 | 0 | 4.616 |
| plain | hdll | tt_025C_1v80 | inv_8 | 230 | 137362 | 597.2 | 2548 | 0 | 4.630 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 408 | 271664 | 665.8 | 1687 | 0 | 34.802 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 376 | 196596 | 522.9 | 1482 | 0 | 10.896 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 450 | 251226 | 558.3 | 1489 | 0 | 20.246 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 288 | 154844 | 537.7 | 1539 | 0 | 7.972 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 696 | 477840 | 686.6 | 1812 | 0 | 49.751 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 408 | 251528 | 616.5 | 1585 | 16 | 31.873 |

## Capacitance decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 25 | 28300 | 1132.0 | 1132 | 0 | 5.765 |
| extracted | hd | tt_025C_1v80 | buf_1 | 5 | 7185 | 1437.0 | 1437 | 0 | 0.853 |
| extracted | hd | tt_025C_1v80 | inv_1 | 5 | 4555 | 911.0 | 911 | 0 | 0.385 |
| extracted | hd | tt_025C_1v80 | inv_2 | 5 | 11350 | 2270.0 | 2270 | 0 | 1.125 |
| extracted | hd | tt_025C_1v80 | inv_4 | 5 | 16015 | 3203.0 | 3203 | 0 | 2.709 |
| extracted | hd | tt_025C_1v80 | inv_8 | 5 | 13695 | 2739.0 | 2739 | 0 | 4.820 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 30 | 33600 | 1120.0 | 1120 | 0 | 10.275 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 10 | 9090 | 909.0 | 909 | 0 | 1.116 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 15 | 9540 | 636.0 | 636 | 0 | 1.654 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 10 | 11380 | 1138.0 | 1138 | 0 | 1.469 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 60 | 66720 | 1112.0 | 1112 | 0 | 15.638 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 20 | 22560 | 1128.0 | 1128 | 0 | 6.502 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 25 | 28850 | 1154.0 | 1154 | 0 | 4.990 |
| extracted | hd | tt_060C_1v80 | buf_1 | 5 | 6005 | 1201.0 | 1201 | 0 | 0.926 |
| extracted | hd | tt_060C_1v80 | inv_1 | 5 | 4640 | 928.0 | 928 | 0 | 0.412 |
| extracted | hd | tt_060C_1v80 | inv_2 | 5 | 5450 | 1090.0 | 1090 | 0 | 0.771 |
| extracted | hd | tt_060C_1v80 | inv_4 | 5 | 7735 | 1547.0 | 1547 | 0 | 1.642 |
| extracted | hd | tt_060C_1v80 | inv_8 | 5 | 9965 | 1993.0 | 1993 | 0 | 3.509 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 30 | 34200 | 1140.0 | 1140 | 0 | 8.212 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 10 | 6460 | 646.0 | 646 | 0 | 0.839 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 15 | 9390 | 626.0 | 626 | 0 | 1.607 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 10 | 11620 | 1162.0 | 1162 | 0 | 1.536 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 60 | 68040 | 1134.0 | 1134 | 0 | 14.751 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 20 | 23040 | 1152.0 | 1152 | 0 | 5.221 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 25 | 28200 | 1128.0 | 1128 | 0 | 5.450 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 5 | 6195 | 1239.0 | 1239 | 0 | 0.760 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 5 | 8260 | 1652.0 | 1652 | 0 | 0.640 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 5 | 5875 | 1175.0 | 1175 | 0 | 0.691 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 5 | 8180 | 1636.0 | 1636 | 0 | 1.386 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 5 | 10570 | 2114.0 | 2114 | 0 | 3.213 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 30 | 33240 | 1108.0 | 1108 | 0 | 9.408 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 10 | 16400 | 1640.0 | 1640 | 0 | 1.788 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 15 | 24390 | 1626.0 | 1626 | 0 | 4.074 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 10 | 11400 | 1140.0 | 1140 | 0 | 1.556 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 60 | 65520 | 1092.0 | 1092 | 0 | 14.823 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 20 | 22480 | 1124.0 | 1124 | 0 | 5.561 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 25 | 28250 | 1130.0 | 1130 | 0 | 4.849 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 5 | 6260 | 1252.0 | 1252 | 0 | 0.739 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 5 | 8260 | 1652.0 | 1652 | 0 | 0.697 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 5 | 5875 | 1175.0 | 1175 | 0 | 0.621 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 5 | 8190 | 1638.0 | 1638 | 0 | 1.528 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 5 | 9810 | 1962.0 | 1962 | 0 | 3.107 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 30 | 33240 | 1108.0 | 1108 | 0 | 9.412 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 10 | 16420 | 1642.0 | 1642 | 0 | 2.217 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 15 | 24435 | 1629.0 | 1629 | 0 | 4.377 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 10 | 11420 | 1142.0 | 1142 | 0 | 1.509 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 60 | 65640 | 1094.0 | 1094 | 0 | 13.741 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 20 | 22520 | 1126.0 | 1126 | 0 | 5.157 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 25 | 28500 | 1140.0 | 1140 | 0 | 4.685 |
| plain | hd | tt_025C_1v80 | buf_1 | 5 | 7195 | 1439.0 | 1439 | 0 | 0.760 |
| plain | hd | tt_025C_1v80 | inv_1 | 5 | 8070 | 1614.0 | 1614 | 0 | 0.679 |
| plain | hd | tt_025C_1v80 | inv_2 | 5 | 11370 | 2274.0 | 2274 | 0 | 1.138 |
| plain | hd | tt_025C_1v80 | inv_4 | 5 | 10325 | 2065.0 | 2065 | 0 | 1.730 |
| plain | hd | tt_025C_1v80 | inv_8 | 5 | 13705 | 2741.0 | 2741 | 0 | 4.309 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 30 | 34080 | 1136.0 | 1136 | 0 | 8.125 |
| plain | hd | tt_025C_1v80 | nand2_1 | 10 | 16100 | 1610.0 | 1610 | 0 | 1.880 |
| plain | hd | tt_025C_1v80 | nand3_1 | 15 | 13635 | 909.0 | 909 | 0 | 1.877 |
| plain | hd | tt_025C_1v80 | nor2_1 | 10 | 11480 | 1148.0 | 1148 | 0 | 1.587 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 60 | 67560 | 1126.0 | 1126 | 0 | 13.701 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 20 | 27440 | 1372.0 | 1372 | 0 | 6.298 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 25 | 30825 | 1233.0 | 1233 | 0 | 4.482 |
| plain | hdll | tt_025C_1v80 | buf_1 | 5 | 6650 | 1330.0 | 1330 | 0 | 0.771 |
| plain | hdll | tt_025C_1v80 | inv_1 | 5 | 8895 | 1779.0 | 1779 | 0 | 0.726 |
| plain | hdll | tt_025C_1v80 | inv_2 | 5 | 6195 | 1239.0 | 1239 | 0 | 0.507 |
| plain | hdll | tt_025C_1v80 | inv_4 | 5 | 8655 | 1731.0 | 1731 | 0 | 0.638 |
| plain | hdll | tt_025C_1v80 | inv_8 | 5 | 11150 | 2230.0 | 2230 | 0 | 0.802 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 30 | 36570 | 1219.0 | 1219 | 0 | 8.584 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 10 | 9560 | 956.0 | 956 | 0 | 1.095 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 15 | 10545 | 703.0 | 703 | 0 | 1.461 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 10 | 11490 | 1149.0 | 1149 | 0 | 1.294 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 60 | 73740 | 1229.0 | 1229 | 0 | 14.575 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 20 | 24540 | 1227.0 | 1227 | 0 | 4.890 |

## Probe decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 50 | 33420 | 668.4 | 1256 | 0 | 2.660 |
| extracted | hd | tt_025C_1v80 | buf_1 | 10 | 5834 | 583.4 | 1256 | 0 | 0.350 |
| extracted | hd | tt_025C_1v80 | inv_1 | 10 | 5978 | 597.8 | 1238 | 0 | 0.216 |
| extracted | hd | tt_025C_1v80 | inv_2 | 10 | 6642 | 664.2 | 1238 | 0 | 0.301 |
| extracted | hd | tt_025C_1v80 | inv_4 | 10 | 8518 | 851.8 | 1672 | 0 | 0.922 |
| extracted | hd | tt_025C_1v80 | inv_8 | 10 | 11570 | 1157.0 | 3299 | 0 | 1.636 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 60 | 42408 | 706.8 | 1255 | 0 | 5.668 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 20 | 12196 | 609.8 | 1236 | 0 | 0.727 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 30 | 20214 | 673.8 | 1235 | 0 | 1.551 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 20 | 12912 | 645.6 | 1256 | 0 | 0.682 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 120 | 86928 | 724.4 | 1254 | 0 | 9.149 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 40 | 25880 | 647.0 | 1251 | 0 | 3.022 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 50 | 31960 | 639.2 | 1271 | 0 | 2.505 |
| extracted | hd | tt_060C_1v80 | buf_1 | 10 | 5878 | 587.8 | 1270 | 0 | 0.352 |
| extracted | hd | tt_060C_1v80 | inv_1 | 10 | 5934 | 593.4 | 1252 | 0 | 0.215 |
| extracted | hd | tt_060C_1v80 | inv_2 | 10 | 6702 | 670.2 | 1253 | 0 | 0.385 |
| extracted | hd | tt_060C_1v80 | inv_4 | 10 | 8628 | 862.8 | 1720 | 0 | 0.819 |
| extracted | hd | tt_060C_1v80 | inv_8 | 10 | 11772 | 1177.2 | 3393 | 0 | 1.782 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 60 | 42444 | 707.4 | 1270 | 0 | 5.533 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 20 | 12464 | 623.2 | 1250 | 0 | 0.712 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 30 | 19968 | 665.6 | 1275 | 0 | 1.587 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 20 | 12680 | 634.0 | 1272 | 0 | 0.739 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 120 | 86784 | 723.2 | 1269 | 0 | 9.069 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 40 | 25800 | 645.0 | 1267 | 0 | 3.254 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 50 | 35770 | 715.4 | 1264 | 0 | 2.663 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 10 | 5844 | 584.4 | 1267 | 0 | 0.456 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 10 | 5966 | 596.6 | 1254 | 0 | 0.233 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 10 | 6556 | 655.6 | 1254 | 0 | 0.424 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 10 | 8374 | 837.4 | 1626 | 0 | 0.602 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 10 | 11352 | 1135.2 | 3201 | 0 | 1.608 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 60 | 48708 | 811.8 | 1396 | 0 | 5.733 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 20 | 12512 | 625.6 | 1251 | 0 | 0.593 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 30 | 19848 | 661.6 | 1250 | 0 | 1.653 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 20 | 13400 | 670.0 | 1265 | 0 | 0.776 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 120 | 103104 | 859.2 | 1586 | 0 | 10.508 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 40 | 28712 | 717.8 | 1257 | 0 | 3.308 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 50 | 36010 | 720.2 | 1281 | 0 | 2.825 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 10 | 5884 | 588.4 | 1284 | 0 | 0.351 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 10 | 5982 | 598.2 | 1271 | 0 | 0.204 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 10 | 6584 | 658.4 | 1270 | 0 | 0.340 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 10 | 8096 | 809.6 | 1647 | 0 | 0.740 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 10 | 11344 | 1134.4 | 3243 | 0 | 1.596 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 60 | 49380 | 823.0 | 1441 | 0 | 6.343 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 20 | 12552 | 627.6 | 1267 | 0 | 0.682 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 30 | 19956 | 665.2 | 1266 | 0 | 1.643 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 20 | 13480 | 674.0 | 1283 | 0 | 0.750 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 120 | 104424 | 870.2 | 1630 | 0 | 11.452 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 40 | 28920 | 723.0 | 1275 | 0 | 3.304 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 50 | 30260 | 605.2 | 1252 | 0 | 2.403 |
| plain | hd | tt_025C_1v80 | buf_1 | 10 | 5464 | 546.4 | 1251 | 0 | 0.293 |
| plain | hd | tt_025C_1v80 | inv_1 | 10 | 5722 | 572.2 | 1237 | 0 | 0.191 |
| plain | hd | tt_025C_1v80 | inv_2 | 10 | 6382 | 638.2 | 1238 | 0 | 0.283 |
| plain | hd | tt_025C_1v80 | inv_4 | 10 | 7854 | 785.4 | 1430 | 0 | 0.668 |
| plain | hd | tt_025C_1v80 | inv_8 | 10 | 10508 | 1050.8 | 2789 | 0 | 1.632 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 60 | 38064 | 634.4 | 1256 | 0 | 4.585 |
| plain | hd | tt_025C_1v80 | nand2_1 | 20 | 11960 | 598.0 | 1235 | 0 | 0.604 |
| plain | hd | tt_025C_1v80 | nand3_1 | 30 | 18438 | 614.6 | 1234 | 0 | 1.433 |
| plain | hd | tt_025C_1v80 | nor2_1 | 20 | 11660 | 583.0 | 1255 | 0 | 0.668 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 120 | 80016 | 666.8 | 1254 | 0 | 7.518 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 40 | 25344 | 633.6 | 1251 | 0 | 2.989 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 50 | 31580 | 631.6 | 1282 | 0 | 2.489 |
| plain | hdll | tt_025C_1v80 | buf_1 | 10 | 5530 | 553.0 | 1283 | 0 | 0.322 |
| plain | hdll | tt_025C_1v80 | inv_1 | 10 | 5712 | 571.2 | 1279 | 0 | 0.210 |
| plain | hdll | tt_025C_1v80 | inv_2 | 10 | 6394 | 639.4 | 1278 | 0 | 0.228 |
| plain | hdll | tt_025C_1v80 | inv_4 | 10 | 7914 | 791.4 | 1489 | 0 | 0.273 |
| plain | hdll | tt_025C_1v80 | inv_8 | 10 | 10900 | 1090.0 | 2902 | 0 | 0.400 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 60 | 41088 | 684.8 | 1286 | 0 | 4.382 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 20 | 11600 | 580.0 | 1276 | 0 | 0.623 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 30 | 17724 | 590.8 | 1260 | 0 | 1.397 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 20 | 12096 | 604.8 | 1285 | 0 | 0.624 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 120 | 87120 | 726.0 | 1285 | 0 | 7.293 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 40 | 25336 | 633.4 | 1280 | 0 | 2.570 |

## Leakage decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | inv_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | inv_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | inv_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | inv_8 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | inv_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | inv_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | inv_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | inv_8 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | inv_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | inv_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | inv_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | inv_8 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | nand2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | nand3_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | nor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | inv_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | inv_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | inv_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | inv_8 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |

## Chain decks

| kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | a21oi_1 | 21 | 22354 | 1064.5 | 1216 | 0 | 12.501 |
| hd | tt_025C_1v80 | buf_1 | 7 | 8674 | 1239.1 | 1380 | 0 | 2.899 |
| hd | tt_025C_1v80 | inv_1 | 7 | 6430 | 918.6 | 1001 | 0 | 1.198 |
| hd | tt_025C_1v80 | inv_2 | 7 | 6482 | 926.0 | 1016 | 0 | 2.342 |
| hd | tt_025C_1v80 | inv_4 | 7 | 6487 | 926.7 | 1023 | 0 | 4.426 |
| hd | tt_025C_1v80 | inv_8 | 7 | 6504 | 929.1 | 1024 | 0 | 9.973 |
| hd | tt_025C_1v80 | mux2i_1 | 42 | 45183 | 1075.8 | 1586 | 0 | 53.338 |
| hd | tt_025C_1v80 | nand2_1 | 14 | 10317 | 736.9 | 885 | 0 | 3.898 |
| hd | tt_025C_1v80 | nand3_1 | 21 | 12525 | 596.4 | 725 | 0 | 6.675 |
| hd | tt_025C_1v80 | nor2_1 | 14 | 16694 | 1192.4 | 1310 | 0 | 5.886 |
| hd | tt_025C_1v80 | o22ai_1 | 42 | 47240 | 1124.8 | 1418 | 0 | 36.102 |
| hd | tt_025C_1v80 | xnor2_1 | 28 | 26959 | 962.8 | 1273 | 0 | 27.081 |
| hd | tt_060C_1v80 | a21oi_1 | 21 | 20697 | 985.6 | 1107 | 0 | 11.373 |
| hd | tt_060C_1v80 | buf_1 | 7 | 8100 | 1157.1 | 1309 | 0 | 2.820 |
| hd | tt_060C_1v80 | inv_1 | 7 | 6058 | 865.4 | 944 | 0 | 1.147 |
| hd | tt_060C_1v80 | inv_2 | 7 | 6105 | 872.1 | 958 | 0 | 2.052 |
| hd | tt_060C_1v80 | inv_4 | 7 | 6119 | 874.1 | 963 | 0 | 3.962 |
| hd | tt_060C_1v80 | inv_8 | 7 | 6117 | 873.9 | 964 | 0 | 9.059 |
| hd | tt_060C_1v80 | mux2i_1 | 42 | 41391 | 985.5 | 1418 | 0 | 55.532 |
| hd | tt_060C_1v80 | nand2_1 | 14 | 9493 | 678.1 | 814 | 0 | 3.172 |
| hd | tt_060C_1v80 | nand3_1 | 21 | 11907 | 567.0 | 662 | 0 | 6.772 |
| hd | tt_060C_1v80 | nor2_1 | 14 | 15707 | 1121.9 | 1240 | 0 | 5.457 |
| hd | tt_060C_1v80 | o22ai_1 | 42 | 43298 | 1030.9 | 1293 | 0 | 36.364 |
| hd | tt_060C_1v80 | xnor2_1 | 28 | 24679 | 881.4 | 1175 | 0 | 27.756 |
| hdll | tt_025C_1v80 | a21oi_1 | 21 | 24011 | 1143.4 | 1305 | 0 | 20.307 |
| hdll | tt_025C_1v80 | buf_1 | 7 | 9471 | 1353.0 | 1488 | 0 | 3.969 |
| hdll | tt_025C_1v80 | inv_1 | 7 | 6786 | 969.4 | 1056 | 0 | 1.446 |
| hdll | tt_025C_1v80 | inv_2 | 7 | 6849 | 978.4 | 1086 | 0 | 2.424 |
| hdll | tt_025C_1v80 | inv_4 | 7 | 6859 | 979.9 | 1089 | 0 | 4.554 |
| hdll | tt_025C_1v80 | inv_8 | 7 | 6870 | 981.4 | 1091 | 0 | 10.838 |
| hdll | tt_025C_1v80 | mux2i_1 | 42 | 48896 | 1164.2 | 1751 | 0 | 72.347 |
| hdll | tt_025C_1v80 | nand2_1 | 14 | 10901 | 778.6 | 932 | 0 | 5.422 |
| hdll | tt_025C_1v80 | nand3_1 | 21 | 13275 | 632.1 | 770 | 0 | 9.566 |
| hdll | tt_025C_1v80 | nor2_1 | 14 | 17831 | 1273.6 | 1412 | 0 | 8.265 |
| hdll | tt_025C_1v80 | o22ai_1 | 42 | 50991 | 1214.1 | 1540 | 0 | 55.806 |
| hdll | tt_025C_1v80 | xnor2_1 | 28 | 28817 | 1029.2 | 1384 | 0 | 38.936 |
| hdll | tt_060C_1v80 | a21oi_1 | 21 | 22614 | 1076.9 | 1209 | 0 | 19.170 |
| hdll | tt_060C_1v80 | buf_1 | 7 | 8875 | 1267.9 | 1411 | 0 | 4.728 |
| hdll | tt_060C_1v80 | inv_1 | 7 | 6490 | 927.1 | 1010 | 0 | 1.715 |
| hdll | tt_060C_1v80 | inv_2 | 7 | 6552 | 936.0 | 1042 | 0 | 3.585 |
| hdll | tt_060C_1v80 | inv_4 | 7 | 6559 | 937.0 | 1042 | 0 | 6.586 |
| hdll | tt_060C_1v80 | inv_8 | 7 | 6552 | 936.0 | 1041 | 0 | 13.902 |
| hdll | tt_060C_1v80 | mux2i_1 | 42 | 45690 | 1087.9 | 1609 | 0 | 67.570 |
| hdll | tt_060C_1v80 | nand2_1 | 14 | 10238 | 731.3 | 873 | 0 | 4.758 |
| hdll | tt_060C_1v80 | nand3_1 | 21 | 12424 | 591.6 | 720 | 0 | 10.269 |
| hdll | tt_060C_1v80 | nor2_1 | 14 | 17001 | 1214.4 | 1352 | 0 | 9.134 |
| hdll | tt_060C_1v80 | o22ai_1 | 42 | 47632 | 1134.1 | 1434 | 0 | 52.135 |
| hdll | tt_060C_1v80 | xnor2_1 | 28 | 26950 | 962.5 | 1304 | 0 | 37.926 |

## Ring-oscillator decks

| kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | 1 | 5251 | 5251.0 | 5251 | 0 | 0.437 |
| hd | tt_060C_1v80 | 1 | 4931 | 4931.0 | 4931 | 0 | 0.428 |
| hdll | tt_025C_1v80 | 1 | 5594 | 5594.0 | 5594 | 0 | 0.739 |
| hdll | tt_060C_1v80 | 1 | 5316 | 5316.0 | 5316 | 0 | 0.635 |

## Path decks

| kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | 1 | 1421 | 1421.0 | 1421 | 0 | 45.590 |
| hd | tt_060C_1v80 | 1 | 1346 | 1346.0 | 1346 | 0 | 48.447 |
| hdll | tt_025C_1v80 | 1 | 1439 | 1439.0 | 1439 | 0 | 54.199 |
| hdll | tt_060C_1v80 | 1 | 1383 | 1383.0 | 1383 | 0 | 48.962 |

## Standby decks of the boundary logic

| kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | 0 | 0 | - | 0 | 0 | 0.000 |
| hd | tt_060C_1v80 | 0 | 0 | - | 0 | 0 | 0.000 |
| hdll | tt_025C_1v80 | 0 | 0 | - | 0 | 0 | 0.000 |
| hdll | tt_060C_1v80 | 0 | 0 | - | 0 | 0 | 0.000 |

## Totals

| deck kind | decks | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Arc decks | 72 | 25932 | 15675838 | 604.5 | 3109 | 16 | 1276.913 |
| Capacitance decks | 72 | 1170 | 1418690 | 1212.6 | 3203 | 0 | 280.627 |
| Probe decks | 72 | 2340 | 1660938 | 709.8 | 3393 | 0 | 156.710 |
| Leakage decks | 72 | 0 | 0 | - | 0 | 0 | 0.000 |
| Chain decks | 48 | 868 | 864654 | 996.1 | 1751 | 0 | 797.138 |
| Ring-oscillator decks | 4 | 4 | 21092 | 5273.0 | 5594 | 0 | 2.239 |
| Path decks | 4 | 4 | 5589 | 1397.2 | 1439 | 0 | 197.199 |
| Standby decks of the boundary logic | 4 | 0 | 0 | - | 0 | 0 | 0.000 |
| all decks | 348 | 30318 | 19646801 | 648.0 | 5594 | 16 | 2710.825 |
