# Simulation cost

Written by scripts/cost_report.tcl (make cost); do not edit.

Every tran line of a deck is followed by `rusage trantime tranpoints rejected`, and the figures ngspice prints there are summed per deck. Timepoints are the points ngspice accepted, and rejected points are steps it tried and cut back. The seconds are ngspice's own transient analysis time, without circuit loading and measurements. It counts time the process waited for a core as well, so it depends on the machine's load, and the timepoints do not. A deck answered from the cache shows the figures of the run that filled the cache.

## Arc decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 600 | 355104 | 591.8 | 1591 | 0 | 34.734 |
| extracted | hd | tt_025C_1v80 | buf_1 | 102 | 57296 | 561.7 | 1477 | 0 | 3.432 |
| extracted | hd | tt_025C_1v80 | inv_1 | 254 | 129060 | 508.1 | 1419 | 0 | 5.055 |
| extracted | hd | tt_025C_1v80 | inv_2 | 302 | 158648 | 525.3 | 1531 | 0 | 8.962 |
| extracted | hd | tt_025C_1v80 | inv_4 | 276 | 155614 | 563.8 | 2079 | 0 | 14.688 |
| extracted | hd | tt_025C_1v80 | inv_8 | 302 | 172946 | 572.7 | 2363 | 0 | 30.027 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 464 | 310240 | 668.6 | 1714 | 0 | 44.462 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 340 | 180980 | 532.3 | 1461 | 0 | 11.451 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 402 | 240468 | 598.2 | 1532 | 0 | 22.061 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 332 | 185068 | 557.4 | 1533 | 0 | 12.253 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 696 | 476496 | 684.6 | 1754 | 0 | 54.612 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 464 | 282944 | 609.8 | 1593 | 0 | 35.482 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 520 | 309936 | 596.0 | 1609 | 0 | 24.901 |
| extracted | hd | tt_060C_1v80 | buf_1 | 88 | 51094 | 580.6 | 1496 | 0 | 2.826 |
| extracted | hd | tt_060C_1v80 | inv_1 | 230 | 117782 | 512.1 | 1435 | 0 | 5.306 |
| extracted | hd | tt_060C_1v80 | inv_2 | 254 | 134638 | 530.1 | 1510 | 0 | 7.497 |
| extracted | hd | tt_060C_1v80 | inv_4 | 254 | 139796 | 550.4 | 2137 | 0 | 11.701 |
| extracted | hd | tt_060C_1v80 | inv_8 | 278 | 157302 | 565.8 | 2341 | 0 | 23.803 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 464 | 311448 | 671.2 | 1736 | 0 | 46.300 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 300 | 165176 | 550.6 | 1477 | 0 | 9.183 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 402 | 238188 | 592.5 | 1565 | 0 | 18.143 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 300 | 168284 | 560.9 | 1551 | 0 | 9.466 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 696 | 477636 | 686.3 | 1775 | 0 | 53.793 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 464 | 282920 | 609.7 | 1611 | 0 | 34.300 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 464 | 301536 | 649.9 | 1801 | 0 | 27.453 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 88 | 52956 | 601.8 | 1536 | 0 | 3.103 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 190 | 104522 | 550.1 | 1472 | 0 | 4.838 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 254 | 140086 | 551.5 | 1507 | 0 | 8.148 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 254 | 147110 | 579.2 | 1913 | 0 | 15.750 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 278 | 168420 | 605.8 | 3090 | 0 | 31.624 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 408 | 308528 | 756.2 | 2161 | 0 | 42.876 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 232 | 139308 | 600.5 | 1525 | 0 | 9.836 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 306 | 203478 | 665.0 | 1618 | 0 | 19.797 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 232 | 141984 | 612.0 | 1639 | 0 | 10.796 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 612 | 485340 | 793.0 | 2340 | 0 | 56.987 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 408 | 275968 | 676.4 | 1820 | 0 | 35.128 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 464 | 303384 | 653.8 | 1830 | 0 | 28.614 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 88 | 53294 | 605.6 | 1560 | 0 | 3.223 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 190 | 104482 | 549.9 | 1492 | 0 | 4.247 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 254 | 140058 | 551.4 | 1527 | 0 | 9.083 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 254 | 146926 | 578.4 | 1929 | 0 | 13.998 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 232 | 146344 | 630.8 | 3109 | 0 | 26.512 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 408 | 312424 | 765.7 | 2211 | 0 | 41.214 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 232 | 139384 | 600.8 | 1545 | 0 | 9.121 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 306 | 204036 | 666.8 | 1640 | 0 | 18.560 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 232 | 142732 | 615.2 | 1664 | 0 | 10.085 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 612 | 491076 | 802.4 | 2390 | 0 | 57.896 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 408 | 278016 | 681.4 | 1849 | 0 | 35.919 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 920 | 468392 | 509.1 | 1620 | 0 | 39.658 |
| plain | hd | tt_025C_1v80 | buf_1 | 102 | 53624 | 525.7 | 1411 | 0 | 2.795 |
| plain | hd | tt_025C_1v80 | inv_1 | 326 | 163638 | 502.0 | 1377 | 0 | 6.194 |
| plain | hd | tt_025C_1v80 | inv_2 | 250 | 129620 | 518.5 | 1411 | 0 | 6.840 |
| plain | hd | tt_025C_1v80 | inv_4 | 270 | 145330 | 538.3 | 1875 | 0 | 12.224 |
| plain | hd | tt_025C_1v80 | inv_8 | 350 | 192902 | 551.1 | 2105 | 0 | 30.954 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 464 | 278384 | 600.0 | 1571 | 0 | 34.289 |
| plain | hd | tt_025C_1v80 | nand2_1 | 556 | 284896 | 512.4 | 1411 | 0 | 16.420 |
| plain | hd | tt_025C_1v80 | nand3_1 | 570 | 294516 | 516.7 | 1446 | 0 | 22.669 |
| plain | hd | tt_025C_1v80 | nor2_1 | 460 | 225408 | 490.0 | 1561 | 0 | 13.695 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 696 | 437820 | 629.1 | 1634 | 0 | 46.651 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 600 | 335352 | 558.9 | 1503 | 0 | 41.351 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 520 | 298848 | 574.7 | 1583 | 0 | 24.549 |
| plain | hdll | tt_025C_1v80 | buf_1 | 88 | 49492 | 562.4 | 1479 | 0 | 2.811 |
| plain | hdll | tt_025C_1v80 | inv_1 | 230 | 118274 | 514.2 | 1444 | 0 | 4.754 |
| plain | hdll | tt_025C_1v80 | inv_2 | 254 | 135994 | 535.4 | 1452 | 0 | 5.429 |
| plain | hdll | tt_025C_1v80 | inv_4 | 230 | 131832 | 573.2 | 1837 | 0 | 4.594 |
| plain | hdll | tt_025C_1v80 | inv_8 | 230 | 137362 | 597.2 | 2548 | 0 | 5.270 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 408 | 271664 | 665.8 | 1687 | 0 | 32.795 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 376 | 196596 | 522.9 | 1482 | 0 | 12.094 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 450 | 251226 | 558.3 | 1489 | 0 | 21.426 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 288 | 154844 | 537.7 | 1539 | 0 | 9.157 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 696 | 477840 | 686.6 | 1812 | 0 | 46.878 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 408 | 251528 | 616.5 | 1585 | 16 | 29.200 |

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
| extracted | hd | tt_025C_1v80 | a21oi_1 | 50 | 33420 | 668.4 | 1256 | 0 | 2.628 |
| extracted | hd | tt_025C_1v80 | buf_1 | 10 | 5834 | 583.4 | 1256 | 0 | 0.322 |
| extracted | hd | tt_025C_1v80 | inv_1 | 10 | 5978 | 597.8 | 1238 | 0 | 0.224 |
| extracted | hd | tt_025C_1v80 | inv_2 | 10 | 6642 | 664.2 | 1238 | 0 | 0.351 |
| extracted | hd | tt_025C_1v80 | inv_4 | 10 | 8518 | 851.8 | 1672 | 0 | 0.799 |
| extracted | hd | tt_025C_1v80 | inv_8 | 10 | 11570 | 1157.0 | 3299 | 0 | 1.786 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 60 | 42408 | 706.8 | 1255 | 0 | 5.495 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 20 | 12196 | 609.8 | 1236 | 0 | 0.723 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 30 | 20214 | 673.8 | 1235 | 0 | 1.650 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 20 | 12912 | 645.6 | 1256 | 0 | 0.751 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 120 | 86928 | 724.4 | 1254 | 0 | 9.427 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 40 | 25880 | 647.0 | 1251 | 0 | 3.232 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 50 | 31960 | 639.2 | 1271 | 0 | 2.573 |
| extracted | hd | tt_060C_1v80 | buf_1 | 10 | 5878 | 587.8 | 1270 | 0 | 0.368 |
| extracted | hd | tt_060C_1v80 | inv_1 | 10 | 5934 | 593.4 | 1252 | 0 | 0.227 |
| extracted | hd | tt_060C_1v80 | inv_2 | 10 | 6702 | 670.2 | 1253 | 0 | 0.399 |
| extracted | hd | tt_060C_1v80 | inv_4 | 10 | 8628 | 862.8 | 1720 | 0 | 0.744 |
| extracted | hd | tt_060C_1v80 | inv_8 | 10 | 11772 | 1177.2 | 3393 | 0 | 2.028 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 60 | 42444 | 707.4 | 1270 | 0 | 4.885 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 20 | 12464 | 623.2 | 1250 | 0 | 0.773 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 30 | 19968 | 665.6 | 1275 | 0 | 1.766 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 20 | 12680 | 634.0 | 1272 | 0 | 0.739 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 120 | 86784 | 723.2 | 1269 | 0 | 8.076 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 40 | 25800 | 645.0 | 1267 | 0 | 2.689 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 50 | 35770 | 715.4 | 1264 | 0 | 2.743 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 10 | 5844 | 584.4 | 1267 | 0 | 0.344 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 10 | 5966 | 596.6 | 1254 | 0 | 0.218 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 10 | 6556 | 655.6 | 1254 | 0 | 0.334 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 10 | 8374 | 837.4 | 1626 | 0 | 0.699 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 10 | 11352 | 1135.2 | 3201 | 0 | 1.521 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 60 | 48708 | 811.8 | 1396 | 0 | 5.755 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 20 | 12512 | 625.6 | 1251 | 0 | 0.696 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 30 | 19848 | 661.6 | 1250 | 0 | 1.448 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 20 | 13400 | 670.0 | 1265 | 0 | 0.754 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 120 | 103104 | 859.2 | 1586 | 0 | 9.913 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 40 | 28712 | 717.8 | 1257 | 0 | 3.178 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 50 | 36010 | 720.2 | 1281 | 0 | 2.780 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 10 | 5884 | 588.4 | 1284 | 0 | 0.264 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 10 | 5982 | 598.2 | 1271 | 0 | 0.198 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 10 | 6584 | 658.4 | 1270 | 0 | 0.344 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 10 | 8096 | 809.6 | 1647 | 0 | 0.673 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 10 | 11344 | 1134.4 | 3243 | 0 | 1.783 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 60 | 49380 | 823.0 | 1441 | 0 | 5.311 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 20 | 12552 | 627.6 | 1267 | 0 | 0.738 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 30 | 19956 | 665.2 | 1266 | 0 | 1.518 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 20 | 13480 | 674.0 | 1283 | 0 | 0.746 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 120 | 104424 | 870.2 | 1630 | 0 | 10.450 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 40 | 28920 | 723.0 | 1275 | 0 | 3.067 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 50 | 30260 | 605.2 | 1252 | 0 | 2.236 |
| plain | hd | tt_025C_1v80 | buf_1 | 10 | 5464 | 546.4 | 1251 | 0 | 0.271 |
| plain | hd | tt_025C_1v80 | inv_1 | 10 | 5722 | 572.2 | 1237 | 0 | 0.183 |
| plain | hd | tt_025C_1v80 | inv_2 | 10 | 6382 | 638.2 | 1238 | 0 | 0.290 |
| plain | hd | tt_025C_1v80 | inv_4 | 10 | 7854 | 785.4 | 1430 | 0 | 0.621 |
| plain | hd | tt_025C_1v80 | inv_8 | 10 | 10508 | 1050.8 | 2789 | 0 | 1.535 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 60 | 38064 | 634.4 | 1256 | 0 | 4.331 |
| plain | hd | tt_025C_1v80 | nand2_1 | 20 | 11960 | 598.0 | 1235 | 0 | 0.605 |
| plain | hd | tt_025C_1v80 | nand3_1 | 30 | 18438 | 614.6 | 1234 | 0 | 1.341 |
| plain | hd | tt_025C_1v80 | nor2_1 | 20 | 11660 | 583.0 | 1255 | 0 | 0.636 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 120 | 80016 | 666.8 | 1254 | 0 | 7.124 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 40 | 25344 | 633.6 | 1251 | 0 | 2.778 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 50 | 31580 | 631.6 | 1282 | 0 | 2.076 |
| plain | hdll | tt_025C_1v80 | buf_1 | 10 | 5530 | 553.0 | 1283 | 0 | 0.278 |
| plain | hdll | tt_025C_1v80 | inv_1 | 10 | 5712 | 571.2 | 1279 | 0 | 0.178 |
| plain | hdll | tt_025C_1v80 | inv_2 | 10 | 6394 | 639.4 | 1278 | 0 | 0.205 |
| plain | hdll | tt_025C_1v80 | inv_4 | 10 | 7914 | 791.4 | 1489 | 0 | 0.274 |
| plain | hdll | tt_025C_1v80 | inv_8 | 10 | 10900 | 1090.0 | 2902 | 0 | 0.412 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 60 | 41088 | 684.8 | 1286 | 0 | 4.979 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 20 | 11600 | 580.0 | 1276 | 0 | 0.772 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 30 | 17724 | 590.8 | 1260 | 0 | 1.360 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 20 | 12096 | 604.8 | 1285 | 0 | 0.613 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 120 | 87120 | 726.0 | 1285 | 0 | 8.023 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 40 | 25336 | 633.4 | 1280 | 0 | 3.004 |

## Chain decks

| kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | a21oi_1 | 21 | 22354 | 1064.5 | 1216 | 0 | 46.872 |
| hd | tt_025C_1v80 | buf_1 | 7 | 8674 | 1239.1 | 1380 | 0 | 10.196 |
| hd | tt_025C_1v80 | inv_1 | 7 | 6430 | 918.6 | 1001 | 0 | 3.032 |
| hd | tt_025C_1v80 | inv_2 | 7 | 6482 | 926.0 | 1016 | 0 | 5.601 |
| hd | tt_025C_1v80 | inv_4 | 7 | 6487 | 926.7 | 1023 | 0 | 12.511 |
| hd | tt_025C_1v80 | inv_8 | 7 | 6504 | 929.1 | 1024 | 0 | 27.764 |
| hd | tt_025C_1v80 | mux2i_1 | 42 | 45183 | 1075.8 | 1586 | 0 | 119.550 |
| hd | tt_025C_1v80 | nand2_1 | 14 | 10317 | 736.9 | 885 | 0 | 12.618 |
| hd | tt_025C_1v80 | nand3_1 | 21 | 12525 | 596.4 | 725 | 0 | 20.335 |
| hd | tt_025C_1v80 | nor2_1 | 14 | 16694 | 1192.4 | 1310 | 0 | 19.732 |
| hd | tt_025C_1v80 | o22ai_1 | 42 | 47240 | 1124.8 | 1418 | 0 | 107.155 |
| hd | tt_025C_1v80 | xnor2_1 | 28 | 26959 | 962.8 | 1273 | 0 | 77.400 |
| hd | tt_060C_1v80 | a21oi_1 | 21 | 20697 | 985.6 | 1107 | 0 | 27.942 |
| hd | tt_060C_1v80 | buf_1 | 7 | 8100 | 1157.1 | 1309 | 0 | 9.904 |
| hd | tt_060C_1v80 | inv_1 | 7 | 6058 | 865.4 | 944 | 0 | 3.630 |
| hd | tt_060C_1v80 | inv_2 | 7 | 6105 | 872.1 | 958 | 0 | 7.895 |
| hd | tt_060C_1v80 | inv_4 | 7 | 6119 | 874.1 | 963 | 0 | 13.024 |
| hd | tt_060C_1v80 | inv_8 | 7 | 6117 | 873.9 | 964 | 0 | 30.057 |
| hd | tt_060C_1v80 | mux2i_1 | 42 | 41391 | 985.5 | 1418 | 0 | 112.705 |
| hd | tt_060C_1v80 | nand2_1 | 14 | 9493 | 678.1 | 814 | 0 | 11.380 |
| hd | tt_060C_1v80 | nand3_1 | 21 | 11907 | 567.0 | 662 | 0 | 19.105 |
| hd | tt_060C_1v80 | nor2_1 | 14 | 15707 | 1121.9 | 1240 | 0 | 16.478 |
| hd | tt_060C_1v80 | o22ai_1 | 42 | 43298 | 1030.9 | 1293 | 0 | 101.892 |
| hd | tt_060C_1v80 | xnor2_1 | 28 | 24679 | 881.4 | 1175 | 0 | 72.483 |
| hdll | tt_025C_1v80 | a21oi_1 | 21 | 24011 | 1143.4 | 1305 | 0 | 42.435 |
| hdll | tt_025C_1v80 | buf_1 | 7 | 9471 | 1353.0 | 1488 | 0 | 9.043 |
| hdll | tt_025C_1v80 | inv_1 | 7 | 6786 | 969.4 | 1056 | 0 | 2.911 |
| hdll | tt_025C_1v80 | inv_2 | 7 | 6849 | 978.4 | 1086 | 0 | 5.643 |
| hdll | tt_025C_1v80 | inv_4 | 7 | 6859 | 979.9 | 1089 | 0 | 10.330 |
| hdll | tt_025C_1v80 | inv_8 | 7 | 6870 | 981.4 | 1091 | 0 | 29.216 |
| hdll | tt_025C_1v80 | mux2i_1 | 42 | 48896 | 1164.2 | 1751 | 0 | 162.502 |
| hdll | tt_025C_1v80 | nand2_1 | 14 | 10901 | 778.6 | 932 | 0 | 9.471 |
| hdll | tt_025C_1v80 | nand3_1 | 21 | 13275 | 632.1 | 770 | 0 | 25.917 |
| hdll | tt_025C_1v80 | nor2_1 | 14 | 17831 | 1273.6 | 1412 | 0 | 20.333 |
| hdll | tt_025C_1v80 | o22ai_1 | 42 | 50991 | 1214.1 | 1540 | 0 | 126.938 |
| hdll | tt_025C_1v80 | xnor2_1 | 28 | 28817 | 1029.2 | 1384 | 0 | 91.102 |
| hdll | tt_060C_1v80 | a21oi_1 | 21 | 22614 | 1076.9 | 1209 | 0 | 30.100 |
| hdll | tt_060C_1v80 | buf_1 | 7 | 8875 | 1267.9 | 1411 | 0 | 12.941 |
| hdll | tt_060C_1v80 | inv_1 | 7 | 6490 | 927.1 | 1010 | 0 | 3.571 |
| hdll | tt_060C_1v80 | inv_2 | 7 | 6552 | 936.0 | 1042 | 0 | 4.941 |
| hdll | tt_060C_1v80 | inv_4 | 7 | 6559 | 937.0 | 1042 | 0 | 10.418 |
| hdll | tt_060C_1v80 | inv_8 | 7 | 6552 | 936.0 | 1041 | 0 | 24.823 |
| hdll | tt_060C_1v80 | mux2i_1 | 42 | 45690 | 1087.9 | 1609 | 0 | 125.609 |
| hdll | tt_060C_1v80 | nand2_1 | 14 | 10238 | 731.3 | 873 | 0 | 8.117 |
| hdll | tt_060C_1v80 | nand3_1 | 21 | 12424 | 591.6 | 720 | 0 | 19.584 |
| hdll | tt_060C_1v80 | nor2_1 | 14 | 17001 | 1214.4 | 1352 | 0 | 14.828 |
| hdll | tt_060C_1v80 | o22ai_1 | 42 | 47632 | 1134.1 | 1434 | 0 | 104.740 |
| hdll | tt_060C_1v80 | xnor2_1 | 28 | 26950 | 962.5 | 1304 | 0 | 82.065 |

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
| Arc decks | 72 | 25932 | 15675838 | 604.5 | 3109 | 16 | 1521.946 |
| Capacitance decks | 72 | 1170 | 1418690 | 1212.6 | 3203 | 0 | 360.662 |
| Probe decks | 72 | 2340 | 1660938 | 709.8 | 3393 | 0 | 152.254 |
| Chain decks | 48 | 868 | 864654 | 996.1 | 1751 | 0 | 1866.843 |
| Ring-oscillator decks | 4 | 4 | 21092 | 5273.0 | 5594 | 0 | 2.720 |
| Path decks | 4 | 4 | 5589 | 1397.2 | 1439 | 0 | 267.486 |
| all decks | 272 | 30318 | 19646801 | 648.0 | 5594 | 16 | 4171.911 |
