# Simulation cost

Written by scripts/cost_report.tcl (make cost); do not edit.

Every tran line of a deck is followed by `rusage trantime tranpoints rejected`, and the figures ngspice prints there are summed per deck. Timepoints are the points ngspice accepted, and rejected points are steps it tried and cut back. The seconds are ngspice's own transient analysis time, without circuit loading and measurements. It counts time the process waited for a core as well, so it depends on the machine's load, and the timepoints do not. A deck answered from the cache shows the figures of the run that filled the cache.

## Arc decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 600 | 355104 | 591.8 | 1591 | 0 | 20.626 |
| extracted | hd | tt_025C_1v80 | a21oi_2 | 928 | 541520 | 583.5 | 1714 | 0 | 59.429 |
| extracted | hd | tt_025C_1v80 | a21oi_4 | 840 | 547240 | 651.5 | 2817 | 0 | 122.903 |
| extracted | hd | tt_025C_1v80 | buf_1 | 102 | 57296 | 561.7 | 1477 | 0 | 2.155 |
| extracted | hd | tt_025C_1v80 | buf_2 | 88 | 63154 | 717.7 | 2300 | 0 | 2.779 |
| extracted | hd | tt_025C_1v80 | inv_1 | 254 | 129060 | 508.1 | 1419 | 0 | 4.331 |
| extracted | hd | tt_025C_1v80 | inv_2 | 302 | 158648 | 525.3 | 1531 | 0 | 5.930 |
| extracted | hd | tt_025C_1v80 | inv_4 | 276 | 155614 | 563.8 | 2079 | 0 | 9.676 |
| extracted | hd | tt_025C_1v80 | inv_8 | 302 | 172946 | 572.7 | 2363 | 0 | 19.426 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 464 | 310240 | 668.6 | 1714 | 0 | 27.950 |
| extracted | hd | tt_025C_1v80 | mux2i_2 | 464 | 345216 | 744.0 | 2064 | 0 | 58.054 |
| extracted | hd | tt_025C_1v80 | mux2i_4 | 536 | 435640 | 812.8 | 3523 | 0 | 139.836 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 340 | 180980 | 532.3 | 1461 | 0 | 7.936 |
| extracted | hd | tt_025C_1v80 | nand2_2 | 380 | 211916 | 557.7 | 1841 | 0 | 13.750 |
| extracted | hd | tt_025C_1v80 | nand2_4 | 380 | 227736 | 599.3 | 2655 | 0 | 27.482 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 402 | 240468 | 598.2 | 1532 | 0 | 14.053 |
| extracted | hd | tt_025C_1v80 | nand3_2 | 456 | 279726 | 613.4 | 2123 | 0 | 29.789 |
| extracted | hd | tt_025C_1v80 | nand3_4 | 456 | 304620 | 668.0 | 3295 | 0 | 61.079 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 332 | 185068 | 557.4 | 1533 | 0 | 7.265 |
| extracted | hd | tt_025C_1v80 | nor2_2 | 464 | 258960 | 558.1 | 1610 | 0 | 15.893 |
| extracted | hd | tt_025C_1v80 | nor2_4 | 420 | 258488 | 615.4 | 2443 | 0 | 31.937 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 696 | 476496 | 684.6 | 1754 | 0 | 34.927 |
| extracted | hd | tt_025C_1v80 | o22ai_2 | 696 | 554712 | 797.0 | 2330 | 0 | 76.154 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 464 | 282944 | 609.8 | 1593 | 0 | 24.493 |
| extracted | hd | tt_025C_1v80 | xnor2_2 | 464 | 314984 | 678.8 | 1770 | 0 | 58.990 |
| extracted | hd | tt_025C_1v80 | xnor2_4 | 608 | 435296 | 715.9 | 2916 | 0 | 160.465 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 520 | 309936 | 596.0 | 1609 | 0 | 23.730 |
| extracted | hd | tt_060C_1v80 | buf_1 | 88 | 51094 | 580.6 | 1496 | 0 | 3.364 |
| extracted | hd | tt_060C_1v80 | buf_2 | 88 | 63256 | 718.8 | 2275 | 0 | 2.351 |
| extracted | hd | tt_060C_1v80 | inv_1 | 230 | 117782 | 512.1 | 1435 | 0 | 4.673 |
| extracted | hd | tt_060C_1v80 | inv_2 | 254 | 134638 | 530.1 | 1510 | 0 | 7.070 |
| extracted | hd | tt_060C_1v80 | inv_4 | 254 | 139796 | 550.4 | 2137 | 0 | 12.113 |
| extracted | hd | tt_060C_1v80 | inv_8 | 278 | 157302 | 565.8 | 2341 | 0 | 24.740 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 464 | 311448 | 671.2 | 1736 | 0 | 35.005 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 300 | 165176 | 550.6 | 1477 | 0 | 7.938 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 402 | 238188 | 592.5 | 1565 | 0 | 18.138 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 300 | 168284 | 560.9 | 1551 | 0 | 9.967 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 696 | 477636 | 686.3 | 1775 | 0 | 46.591 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 464 | 282920 | 609.7 | 1611 | 0 | 29.818 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 464 | 301536 | 649.9 | 1801 | 0 | 21.724 |
| extracted | hdll | tt_025C_1v80 | a21oi_4 | 840 | 593752 | 706.8 | 2616 | 0 | 129.542 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 88 | 52956 | 601.8 | 1536 | 0 | 2.369 |
| extracted | hdll | tt_025C_1v80 | buf_2 | 88 | 69006 | 784.2 | 2226 | 0 | 3.039 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 190 | 104522 | 550.1 | 1472 | 0 | 4.000 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 254 | 140086 | 551.5 | 1507 | 0 | 6.751 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 254 | 147110 | 579.2 | 1913 | 0 | 11.740 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 278 | 168420 | 605.8 | 3090 | 0 | 24.009 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 408 | 308528 | 756.2 | 2161 | 0 | 32.604 |
| extracted | hdll | tt_025C_1v80 | mux2i_2 | 408 | 343680 | 842.4 | 2060 | 0 | 61.020 |
| extracted | hdll | tt_025C_1v80 | mux2i_4 | 408 | 391808 | 960.3 | 3284 | 0 | 121.984 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 232 | 139308 | 600.5 | 1525 | 0 | 7.813 |
| extracted | hdll | tt_025C_1v80 | nand2_2 | 304 | 185760 | 611.1 | 1631 | 0 | 13.897 |
| extracted | hdll | tt_025C_1v80 | nand2_4 | 340 | 221116 | 650.3 | 2509 | 0 | 32.720 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 306 | 203478 | 665.0 | 1618 | 0 | 14.707 |
| extracted | hdll | tt_025C_1v80 | nand3_2 | 402 | 271962 | 676.5 | 1925 | 0 | 35.191 |
| extracted | hdll | tt_025C_1v80 | nand3_4 | 402 | 304176 | 756.7 | 3157 | 12 | 67.727 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 232 | 141984 | 612.0 | 1639 | 0 | 7.324 |
| extracted | hdll | tt_025C_1v80 | nor2_2 | 260 | 171196 | 658.4 | 1719 | 0 | 13.998 |
| extracted | hdll | tt_025C_1v80 | nor2_4 | 464 | 299640 | 645.8 | 2252 | 0 | 43.017 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 612 | 485340 | 793.0 | 2340 | 0 | 44.611 |
| extracted | hdll | tt_025C_1v80 | o22ai_2 | 612 | 558168 | 912.0 | 2338 | 0 | 86.800 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 408 | 275968 | 676.4 | 1820 | 0 | 28.168 |
| extracted | hdll | tt_025C_1v80 | xnor2_2 | 408 | 305736 | 749.4 | 1833 | 0 | 53.928 |
| extracted | hdll | tt_025C_1v80 | xnor2_4 | 536 | 428160 | 798.8 | 2698 | 0 | 142.088 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 464 | 303384 | 653.8 | 1830 | 0 | 23.487 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 88 | 53294 | 605.6 | 1560 | 0 | 2.354 |
| extracted | hdll | tt_060C_1v80 | buf_2 | 88 | 68746 | 781.2 | 2199 | 0 | 3.869 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 190 | 104482 | 549.9 | 1492 | 0 | 3.431 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 254 | 140058 | 551.4 | 1527 | 0 | 6.515 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 254 | 146926 | 578.4 | 1929 | 0 | 9.685 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 232 | 146344 | 630.8 | 3109 | 0 | 23.185 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 408 | 312424 | 765.7 | 2211 | 0 | 34.768 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 232 | 139384 | 600.8 | 1545 | 0 | 8.422 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 306 | 204036 | 666.8 | 1640 | 0 | 15.883 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 232 | 142732 | 615.2 | 1664 | 0 | 8.374 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 612 | 491076 | 802.4 | 2390 | 0 | 45.960 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 408 | 278016 | 681.4 | 1849 | 0 | 30.082 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 920 | 468392 | 509.1 | 1620 | 0 | 26.722 |
| plain | hd | tt_025C_1v80 | buf_1 | 102 | 53624 | 525.7 | 1411 | 0 | 1.817 |
| plain | hd | tt_025C_1v80 | buf_2 | 88 | 59098 | 671.6 | 2009 | 0 | 2.328 |
| plain | hd | tt_025C_1v80 | inv_1 | 326 | 163638 | 502.0 | 1377 | 0 | 4.662 |
| plain | hd | tt_025C_1v80 | inv_2 | 250 | 129620 | 518.5 | 1411 | 0 | 5.991 |
| plain | hd | tt_025C_1v80 | inv_4 | 270 | 145330 | 538.3 | 1875 | 0 | 9.370 |
| plain | hd | tt_025C_1v80 | inv_8 | 350 | 192902 | 551.1 | 2105 | 0 | 21.201 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 464 | 278384 | 600.0 | 1571 | 0 | 22.801 |
| plain | hd | tt_025C_1v80 | nand2_1 | 556 | 284896 | 512.4 | 1411 | 0 | 11.716 |
| plain | hd | tt_025C_1v80 | nand3_1 | 570 | 294516 | 516.7 | 1446 | 0 | 15.998 |
| plain | hd | tt_025C_1v80 | nor2_1 | 460 | 225408 | 490.0 | 1561 | 0 | 8.660 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 696 | 437820 | 629.1 | 1634 | 0 | 29.490 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 600 | 335352 | 558.9 | 1503 | 0 | 29.488 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 520 | 298848 | 574.7 | 1583 | 0 | 15.953 |
| plain | hdll | tt_025C_1v80 | buf_1 | 88 | 49492 | 562.4 | 1479 | 0 | 1.896 |
| plain | hdll | tt_025C_1v80 | buf_2 | 88 | 64586 | 733.9 | 2098 | 0 | 1.910 |
| plain | hdll | tt_025C_1v80 | inv_1 | 230 | 118274 | 514.2 | 1444 | 0 | 2.726 |
| plain | hdll | tt_025C_1v80 | inv_2 | 254 | 135994 | 535.4 | 1452 | 0 | 3.419 |
| plain | hdll | tt_025C_1v80 | inv_4 | 230 | 131832 | 573.2 | 1837 | 0 | 3.465 |
| plain | hdll | tt_025C_1v80 | inv_8 | 230 | 137362 | 597.2 | 2548 | 0 | 3.715 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 408 | 271664 | 665.8 | 1687 | 0 | 20.114 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 376 | 196596 | 522.9 | 1482 | 0 | 7.582 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 450 | 251226 | 558.3 | 1489 | 0 | 12.951 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 288 | 154844 | 537.7 | 1539 | 0 | 5.911 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 696 | 477840 | 686.6 | 1812 | 0 | 31.082 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 408 | 251528 | 616.5 | 1585 | 16 | 19.832 |

## Capacitance decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 25 | 28300 | 1132.0 | 1132 | 0 | 4.272 |
| extracted | hd | tt_025C_1v80 | a21oi_2 | 25 | 22675 | 907.0 | 907 | 0 | 4.558 |
| extracted | hd | tt_025C_1v80 | a21oi_4 | 25 | 29300 | 1172.0 | 1172 | 0 | 12.953 |
| extracted | hd | tt_025C_1v80 | buf_1 | 5 | 7185 | 1437.0 | 1437 | 0 | 0.747 |
| extracted | hd | tt_025C_1v80 | buf_2 | 5 | 9320 | 1864.0 | 1864 | 0 | 1.428 |
| extracted | hd | tt_025C_1v80 | inv_1 | 5 | 4555 | 911.0 | 911 | 0 | 0.291 |
| extracted | hd | tt_025C_1v80 | inv_2 | 5 | 11350 | 2270.0 | 2270 | 0 | 1.440 |
| extracted | hd | tt_025C_1v80 | inv_4 | 5 | 16015 | 3203.0 | 3203 | 0 | 2.616 |
| extracted | hd | tt_025C_1v80 | inv_8 | 5 | 13695 | 2739.0 | 2739 | 0 | 3.115 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 30 | 33600 | 1120.0 | 1120 | 0 | 7.187 |
| extracted | hd | tt_025C_1v80 | mux2i_2 | 30 | 47550 | 1585.0 | 1585 | 0 | 16.331 |
| extracted | hd | tt_025C_1v80 | mux2i_4 | 30 | 23850 | 795.0 | 795 | 0 | 15.020 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 10 | 9090 | 909.0 | 909 | 0 | 0.771 |
| extracted | hd | tt_025C_1v80 | nand2_2 | 10 | 11760 | 1176.0 | 1176 | 0 | 1.451 |
| extracted | hd | tt_025C_1v80 | nand2_4 | 10 | 15250 | 1525.0 | 1525 | 0 | 3.822 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 15 | 9540 | 636.0 | 636 | 0 | 1.081 |
| extracted | hd | tt_025C_1v80 | nand3_2 | 15 | 17580 | 1172.0 | 1172 | 0 | 3.672 |
| extracted | hd | tt_025C_1v80 | nand3_4 | 15 | 22695 | 1513.0 | 1513 | 0 | 7.538 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 10 | 11380 | 1138.0 | 1138 | 0 | 1.127 |
| extracted | hd | tt_025C_1v80 | nor2_2 | 10 | 9110 | 911.0 | 911 | 0 | 1.407 |
| extracted | hd | tt_025C_1v80 | nor2_4 | 10 | 11760 | 1176.0 | 1176 | 0 | 3.372 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 60 | 66720 | 1112.0 | 1112 | 0 | 10.442 |
| extracted | hd | tt_025C_1v80 | o22ai_2 | 60 | 94620 | 1577.0 | 1577 | 0 | 26.262 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 20 | 22560 | 1128.0 | 1128 | 0 | 5.031 |
| extracted | hd | tt_025C_1v80 | xnor2_2 | 20 | 31800 | 1590.0 | 1590 | 0 | 11.440 |
| extracted | hd | tt_025C_1v80 | xnor2_4 | 20 | 15980 | 799.0 | 799 | 0 | 10.498 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 25 | 28850 | 1154.0 | 1154 | 0 | 3.984 |
| extracted | hd | tt_060C_1v80 | buf_1 | 5 | 6005 | 1201.0 | 1201 | 0 | 0.726 |
| extracted | hd | tt_060C_1v80 | buf_2 | 5 | 9490 | 1898.0 | 1898 | 0 | 1.355 |
| extracted | hd | tt_060C_1v80 | inv_1 | 5 | 4640 | 928.0 | 928 | 0 | 0.257 |
| extracted | hd | tt_060C_1v80 | inv_2 | 5 | 5450 | 1090.0 | 1090 | 0 | 0.517 |
| extracted | hd | tt_060C_1v80 | inv_4 | 5 | 7735 | 1547.0 | 1547 | 0 | 0.941 |
| extracted | hd | tt_060C_1v80 | inv_8 | 5 | 9965 | 1993.0 | 1993 | 0 | 3.172 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 30 | 34200 | 1140.0 | 1140 | 0 | 7.770 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 10 | 6460 | 646.0 | 646 | 0 | 0.902 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 15 | 9390 | 626.0 | 626 | 0 | 1.356 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 10 | 11620 | 1162.0 | 1162 | 0 | 1.525 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 60 | 68040 | 1134.0 | 1134 | 0 | 14.888 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 20 | 23040 | 1152.0 | 1152 | 0 | 4.163 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 25 | 28200 | 1128.0 | 1128 | 0 | 4.470 |
| extracted | hdll | tt_025C_1v80 | a21oi_4 | 25 | 30775 | 1231.0 | 1231 | 0 | 10.192 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 5 | 6195 | 1239.0 | 1239 | 0 | 0.508 |
| extracted | hdll | tt_025C_1v80 | buf_2 | 5 | 9945 | 1989.0 | 1989 | 0 | 0.936 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 5 | 8260 | 1652.0 | 1652 | 0 | 0.737 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 5 | 5875 | 1175.0 | 1175 | 0 | 0.621 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 5 | 8180 | 1636.0 | 1636 | 0 | 1.586 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 5 | 10570 | 2114.0 | 2114 | 0 | 2.331 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 30 | 33240 | 1108.0 | 1108 | 0 | 9.555 |
| extracted | hdll | tt_025C_1v80 | mux2i_2 | 30 | 47160 | 1572.0 | 1572 | 0 | 16.904 |
| extracted | hdll | tt_025C_1v80 | mux2i_4 | 30 | 66780 | 2226.0 | 2226 | 0 | 36.477 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 10 | 16400 | 1640.0 | 1640 | 0 | 1.478 |
| extracted | hdll | tt_025C_1v80 | nand2_2 | 10 | 12570 | 1257.0 | 1257 | 0 | 2.969 |
| extracted | hdll | tt_025C_1v80 | nand2_4 | 10 | 16290 | 1629.0 | 1629 | 0 | 5.133 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 15 | 24390 | 1626.0 | 1626 | 0 | 3.657 |
| extracted | hdll | tt_025C_1v80 | nand3_2 | 15 | 12945 | 863.0 | 863 | 0 | 3.220 |
| extracted | hdll | tt_025C_1v80 | nand3_4 | 15 | 16230 | 1082.0 | 1082 | 0 | 5.634 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 10 | 11400 | 1140.0 | 1140 | 0 | 0.914 |
| extracted | hdll | tt_025C_1v80 | nor2_2 | 10 | 16060 | 1606.0 | 1606 | 0 | 2.273 |
| extracted | hdll | tt_025C_1v80 | nor2_4 | 10 | 12370 | 1237.0 | 1237 | 0 | 3.134 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 60 | 65520 | 1092.0 | 1092 | 0 | 13.152 |
| extracted | hdll | tt_025C_1v80 | o22ai_2 | 60 | 93840 | 1564.0 | 1564 | 0 | 23.858 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 20 | 22480 | 1124.0 | 1124 | 0 | 5.158 |
| extracted | hdll | tt_025C_1v80 | xnor2_2 | 20 | 31720 | 1586.0 | 1586 | 0 | 10.600 |
| extracted | hdll | tt_025C_1v80 | xnor2_4 | 20 | 16940 | 847.0 | 847 | 0 | 9.906 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 25 | 28250 | 1130.0 | 1130 | 0 | 3.713 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 5 | 6260 | 1252.0 | 1252 | 0 | 0.601 |
| extracted | hdll | tt_060C_1v80 | buf_2 | 5 | 9955 | 1991.0 | 1991 | 0 | 0.963 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 5 | 8260 | 1652.0 | 1652 | 0 | 0.612 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 5 | 5875 | 1175.0 | 1175 | 0 | 0.496 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 5 | 8190 | 1638.0 | 1638 | 0 | 1.759 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 5 | 9810 | 1962.0 | 1962 | 0 | 2.528 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 30 | 33240 | 1108.0 | 1108 | 0 | 7.046 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 10 | 16420 | 1642.0 | 1642 | 0 | 1.532 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 15 | 24435 | 1629.0 | 1629 | 0 | 3.359 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 10 | 11420 | 1142.0 | 1142 | 0 | 1.054 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 60 | 65640 | 1094.0 | 1094 | 0 | 12.434 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 20 | 22520 | 1126.0 | 1126 | 0 | 4.748 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 25 | 28500 | 1140.0 | 1140 | 0 | 2.271 |
| plain | hd | tt_025C_1v80 | buf_1 | 5 | 7195 | 1439.0 | 1439 | 0 | 0.666 |
| plain | hd | tt_025C_1v80 | buf_2 | 5 | 9330 | 1866.0 | 1866 | 0 | 0.848 |
| plain | hd | tt_025C_1v80 | inv_1 | 5 | 8070 | 1614.0 | 1614 | 0 | 0.589 |
| plain | hd | tt_025C_1v80 | inv_2 | 5 | 11370 | 2274.0 | 2274 | 0 | 1.166 |
| plain | hd | tt_025C_1v80 | inv_4 | 5 | 10325 | 2065.0 | 2065 | 0 | 1.491 |
| plain | hd | tt_025C_1v80 | inv_8 | 5 | 13705 | 2741.0 | 2741 | 0 | 2.916 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 30 | 34080 | 1136.0 | 1136 | 0 | 5.580 |
| plain | hd | tt_025C_1v80 | nand2_1 | 10 | 16100 | 1610.0 | 1610 | 0 | 1.557 |
| plain | hd | tt_025C_1v80 | nand3_1 | 15 | 13635 | 909.0 | 909 | 0 | 1.161 |
| plain | hd | tt_025C_1v80 | nor2_1 | 10 | 11480 | 1148.0 | 1148 | 0 | 1.272 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 60 | 67560 | 1126.0 | 1126 | 0 | 10.633 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 20 | 27440 | 1372.0 | 1372 | 0 | 3.310 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 25 | 30825 | 1233.0 | 1233 | 0 | 3.876 |
| plain | hdll | tt_025C_1v80 | buf_1 | 5 | 6650 | 1330.0 | 1330 | 0 | 0.610 |
| plain | hdll | tt_025C_1v80 | buf_2 | 5 | 10695 | 2139.0 | 2139 | 0 | 0.860 |
| plain | hdll | tt_025C_1v80 | inv_1 | 5 | 8895 | 1779.0 | 1779 | 0 | 0.372 |
| plain | hdll | tt_025C_1v80 | inv_2 | 5 | 6195 | 1239.0 | 1239 | 0 | 0.309 |
| plain | hdll | tt_025C_1v80 | inv_4 | 5 | 8655 | 1731.0 | 1731 | 0 | 0.327 |
| plain | hdll | tt_025C_1v80 | inv_8 | 5 | 11150 | 2230.0 | 2230 | 0 | 0.575 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 30 | 36570 | 1219.0 | 1219 | 0 | 7.697 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 10 | 9560 | 956.0 | 956 | 0 | 0.656 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 15 | 10545 | 703.0 | 703 | 0 | 1.280 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 10 | 11490 | 1149.0 | 1149 | 0 | 0.846 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 60 | 73740 | 1229.0 | 1229 | 0 | 9.856 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 20 | 24540 | 1227.0 | 1227 | 0 | 4.726 |

## Probe decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 50 | 33420 | 668.4 | 1256 | 0 | 2.053 |
| extracted | hd | tt_025C_1v80 | a21oi_2 | 50 | 36470 | 729.4 | 1255 | 0 | 3.327 |
| extracted | hd | tt_025C_1v80 | a21oi_4 | 50 | 47110 | 942.2 | 2199 | 0 | 7.770 |
| extracted | hd | tt_025C_1v80 | buf_1 | 10 | 5834 | 583.4 | 1256 | 0 | 0.338 |
| extracted | hd | tt_025C_1v80 | buf_2 | 10 | 8254 | 825.4 | 1656 | 0 | 0.488 |
| extracted | hd | tt_025C_1v80 | inv_1 | 10 | 5978 | 597.8 | 1238 | 0 | 0.119 |
| extracted | hd | tt_025C_1v80 | inv_2 | 10 | 6642 | 664.2 | 1238 | 0 | 0.363 |
| extracted | hd | tt_025C_1v80 | inv_4 | 10 | 8518 | 851.8 | 1672 | 0 | 0.599 |
| extracted | hd | tt_025C_1v80 | inv_8 | 10 | 11570 | 1157.0 | 3299 | 0 | 1.656 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 60 | 42408 | 706.8 | 1255 | 0 | 3.618 |
| extracted | hd | tt_025C_1v80 | mux2i_2 | 60 | 50328 | 838.8 | 1525 | 0 | 7.451 |
| extracted | hd | tt_025C_1v80 | mux2i_4 | 60 | 67848 | 1130.8 | 2920 | 0 | 17.671 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 20 | 12196 | 609.8 | 1236 | 0 | 0.407 |
| extracted | hd | tt_025C_1v80 | nand2_2 | 20 | 14736 | 736.8 | 1234 | 0 | 0.988 |
| extracted | hd | tt_025C_1v80 | nand2_4 | 20 | 19332 | 966.6 | 2267 | 0 | 2.022 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 30 | 20214 | 673.8 | 1235 | 0 | 1.384 |
| extracted | hd | tt_025C_1v80 | nand3_2 | 30 | 23742 | 791.4 | 1477 | 0 | 2.590 |
| extracted | hd | tt_025C_1v80 | nand3_4 | 30 | 32532 | 1084.4 | 2909 | 0 | 5.348 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 20 | 12912 | 645.6 | 1256 | 0 | 0.523 |
| extracted | hd | tt_025C_1v80 | nor2_2 | 20 | 13744 | 687.2 | 1258 | 0 | 0.895 |
| extracted | hd | tt_025C_1v80 | nor2_4 | 20 | 17192 | 859.6 | 1819 | 0 | 2.533 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 120 | 86928 | 724.4 | 1254 | 0 | 7.151 |
| extracted | hd | tt_025C_1v80 | o22ai_2 | 120 | 108816 | 906.8 | 1815 | 0 | 15.844 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 40 | 25880 | 647.0 | 1251 | 0 | 2.567 |
| extracted | hd | tt_025C_1v80 | xnor2_2 | 40 | 30384 | 759.6 | 1252 | 0 | 4.356 |
| extracted | hd | tt_025C_1v80 | xnor2_4 | 40 | 38464 | 961.6 | 2311 | 0 | 11.011 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 50 | 31960 | 639.2 | 1271 | 0 | 2.515 |
| extracted | hd | tt_060C_1v80 | buf_1 | 10 | 5878 | 587.8 | 1270 | 0 | 0.309 |
| extracted | hd | tt_060C_1v80 | buf_2 | 10 | 8358 | 835.8 | 1706 | 0 | 0.640 |
| extracted | hd | tt_060C_1v80 | inv_1 | 10 | 5934 | 593.4 | 1252 | 0 | 0.228 |
| extracted | hd | tt_060C_1v80 | inv_2 | 10 | 6702 | 670.2 | 1253 | 0 | 0.260 |
| extracted | hd | tt_060C_1v80 | inv_4 | 10 | 8628 | 862.8 | 1720 | 0 | 0.405 |
| extracted | hd | tt_060C_1v80 | inv_8 | 10 | 11772 | 1177.2 | 3393 | 0 | 1.120 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 60 | 42444 | 707.4 | 1270 | 0 | 5.427 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 20 | 12464 | 623.2 | 1250 | 0 | 0.537 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 30 | 19968 | 665.6 | 1275 | 0 | 1.312 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 20 | 12680 | 634.0 | 1272 | 0 | 0.630 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 120 | 86784 | 723.2 | 1269 | 0 | 6.418 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 40 | 25800 | 645.0 | 1267 | 0 | 2.323 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 50 | 35770 | 715.4 | 1264 | 0 | 2.685 |
| extracted | hdll | tt_025C_1v80 | a21oi_4 | 50 | 47290 | 945.8 | 2194 | 0 | 7.186 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 10 | 5844 | 584.4 | 1267 | 0 | 0.334 |
| extracted | hdll | tt_025C_1v80 | buf_2 | 10 | 8566 | 856.6 | 1756 | 0 | 0.339 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 10 | 5966 | 596.6 | 1254 | 0 | 0.204 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 10 | 6556 | 655.6 | 1254 | 0 | 0.235 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 10 | 8374 | 837.4 | 1626 | 0 | 0.649 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 10 | 11352 | 1135.2 | 3201 | 0 | 1.904 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 60 | 48708 | 811.8 | 1396 | 0 | 5.463 |
| extracted | hdll | tt_025C_1v80 | mux2i_2 | 60 | 50388 | 839.8 | 1540 | 0 | 5.844 |
| extracted | hdll | tt_025C_1v80 | mux2i_4 | 60 | 66696 | 1111.6 | 2867 | 0 | 14.791 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 20 | 12512 | 625.6 | 1251 | 0 | 0.787 |
| extracted | hdll | tt_025C_1v80 | nand2_2 | 20 | 14452 | 722.6 | 1250 | 0 | 1.274 |
| extracted | hdll | tt_025C_1v80 | nand2_4 | 20 | 18724 | 936.2 | 2231 | 0 | 2.920 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 30 | 19848 | 661.6 | 1250 | 0 | 0.879 |
| extracted | hdll | tt_025C_1v80 | nand3_2 | 30 | 24318 | 810.6 | 1459 | 0 | 3.485 |
| extracted | hdll | tt_025C_1v80 | nand3_4 | 30 | 33366 | 1112.2 | 2878 | 0 | 5.081 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 20 | 13400 | 670.0 | 1265 | 0 | 0.496 |
| extracted | hdll | tt_025C_1v80 | nor2_2 | 20 | 13980 | 699.0 | 1267 | 0 | 1.788 |
| extracted | hdll | tt_025C_1v80 | nor2_4 | 20 | 17368 | 868.4 | 1827 | 0 | 2.892 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 120 | 103104 | 859.2 | 1586 | 0 | 9.499 |
| extracted | hdll | tt_025C_1v80 | o22ai_2 | 120 | 109128 | 909.4 | 1814 | 0 | 11.028 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 40 | 28712 | 717.8 | 1257 | 0 | 3.104 |
| extracted | hdll | tt_025C_1v80 | xnor2_2 | 40 | 29952 | 748.8 | 1259 | 0 | 3.683 |
| extracted | hdll | tt_025C_1v80 | xnor2_4 | 40 | 39672 | 991.8 | 2288 | 0 | 12.904 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 50 | 36010 | 720.2 | 1281 | 0 | 2.080 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 10 | 5884 | 588.4 | 1284 | 0 | 0.202 |
| extracted | hdll | tt_060C_1v80 | buf_2 | 10 | 8530 | 853.0 | 1738 | 0 | 0.510 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 10 | 5982 | 598.2 | 1271 | 0 | 0.378 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 10 | 6584 | 658.4 | 1270 | 0 | 0.278 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 10 | 8096 | 809.6 | 1647 | 0 | 0.888 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 10 | 11344 | 1134.4 | 3243 | 0 | 1.322 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 60 | 49380 | 823.0 | 1441 | 0 | 3.525 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 20 | 12552 | 627.6 | 1267 | 0 | 0.664 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 30 | 19956 | 665.2 | 1266 | 0 | 1.404 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 20 | 13480 | 674.0 | 1283 | 0 | 0.553 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 120 | 104424 | 870.2 | 1630 | 0 | 7.720 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 40 | 28920 | 723.0 | 1275 | 0 | 3.339 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 50 | 30260 | 605.2 | 1252 | 0 | 1.900 |
| plain | hd | tt_025C_1v80 | buf_1 | 10 | 5464 | 546.4 | 1251 | 0 | 0.231 |
| plain | hd | tt_025C_1v80 | buf_2 | 10 | 7584 | 758.4 | 1364 | 0 | 0.369 |
| plain | hd | tt_025C_1v80 | inv_1 | 10 | 5722 | 572.2 | 1237 | 0 | 0.178 |
| plain | hd | tt_025C_1v80 | inv_2 | 10 | 6382 | 638.2 | 1238 | 0 | 0.234 |
| plain | hd | tt_025C_1v80 | inv_4 | 10 | 7854 | 785.4 | 1430 | 0 | 0.335 |
| plain | hd | tt_025C_1v80 | inv_8 | 10 | 10508 | 1050.8 | 2789 | 0 | 0.945 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 60 | 38064 | 634.4 | 1256 | 0 | 3.472 |
| plain | hd | tt_025C_1v80 | nand2_1 | 20 | 11960 | 598.0 | 1235 | 0 | 0.589 |
| plain | hd | tt_025C_1v80 | nand3_1 | 30 | 18438 | 614.6 | 1234 | 0 | 1.158 |
| plain | hd | tt_025C_1v80 | nor2_1 | 20 | 11660 | 583.0 | 1255 | 0 | 0.566 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 120 | 80016 | 666.8 | 1254 | 0 | 5.754 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 40 | 25344 | 633.6 | 1251 | 0 | 2.092 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 50 | 31580 | 631.6 | 1282 | 0 | 1.606 |
| plain | hdll | tt_025C_1v80 | buf_1 | 10 | 5530 | 553.0 | 1283 | 0 | 0.206 |
| plain | hdll | tt_025C_1v80 | buf_2 | 10 | 8068 | 806.8 | 1552 | 0 | 0.196 |
| plain | hdll | tt_025C_1v80 | inv_1 | 10 | 5712 | 571.2 | 1279 | 0 | 0.104 |
| plain | hdll | tt_025C_1v80 | inv_2 | 10 | 6394 | 639.4 | 1278 | 0 | 0.127 |
| plain | hdll | tt_025C_1v80 | inv_4 | 10 | 7914 | 791.4 | 1489 | 0 | 0.135 |
| plain | hdll | tt_025C_1v80 | inv_8 | 10 | 10900 | 1090.0 | 2902 | 0 | 0.285 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 60 | 41088 | 684.8 | 1286 | 0 | 4.134 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 20 | 11600 | 580.0 | 1276 | 0 | 0.577 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 30 | 17724 | 590.8 | 1260 | 0 | 0.829 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 20 | 12096 | 604.8 | 1285 | 0 | 0.461 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 120 | 87120 | 726.0 | 1285 | 0 | 6.030 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 40 | 25336 | 633.4 | 1280 | 0 | 1.461 |

## Leakage decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | a21oi_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | a21oi_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | buf_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | inv_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | inv_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | inv_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | inv_8 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | mux2i_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | mux2i_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | nand2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | nand2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | nand3_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | nand3_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | nor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | nor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | o22ai_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | xnor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | xnor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | buf_2 | 0 | 0 | - | 0 | 0 | 0.000 |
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
| extracted | hdll | tt_025C_1v80 | a21oi_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | buf_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | mux2i_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | mux2i_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | nand2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | nand2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | nand3_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | nand3_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | nor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | nor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | o22ai_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | xnor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | xnor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | buf_2 | 0 | 0 | - | 0 | 0 | 0.000 |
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
| plain | hd | tt_025C_1v80 | buf_2 | 0 | 0 | - | 0 | 0 | 0.000 |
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
| plain | hdll | tt_025C_1v80 | buf_2 | 0 | 0 | - | 0 | 0 | 0.000 |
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
| hd | tt_025C_1v80 | a21oi_1 | 21 | 22354 | 1064.5 | 1216 | 0 | 15.098 |
| hd | tt_025C_1v80 | a21oi_2 | 21 | 22371 | 1065.3 | 1217 | 0 | 33.056 |
| hd | tt_025C_1v80 | a21oi_4 | 21 | 22453 | 1069.2 | 1245 | 0 | 78.483 |
| hd | tt_025C_1v80 | buf_1 | 7 | 8674 | 1239.1 | 1380 | 0 | 3.675 |
| hd | tt_025C_1v80 | buf_2 | 7 | 9214 | 1316.3 | 1369 | 0 | 7.297 |
| hd | tt_025C_1v80 | inv_1 | 7 | 6430 | 918.6 | 1001 | 0 | 1.155 |
| hd | tt_025C_1v80 | inv_2 | 7 | 6482 | 926.0 | 1016 | 0 | 2.713 |
| hd | tt_025C_1v80 | inv_4 | 7 | 6487 | 926.7 | 1023 | 0 | 5.566 |
| hd | tt_025C_1v80 | inv_8 | 7 | 6504 | 929.1 | 1024 | 0 | 11.994 |
| hd | tt_025C_1v80 | mux2i_1 | 42 | 45183 | 1075.8 | 1586 | 0 | 59.545 |
| hd | tt_025C_1v80 | mux2i_2 | 42 | 45614 | 1086.0 | 1651 | 0 | 112.096 |
| hd | tt_025C_1v80 | mux2i_4 | 42 | 46695 | 1111.8 | 1783 | 0 | 208.720 |
| hd | tt_025C_1v80 | nand2_1 | 14 | 10317 | 736.9 | 885 | 0 | 5.832 |
| hd | tt_025C_1v80 | nand2_2 | 14 | 10511 | 750.8 | 939 | 0 | 11.229 |
| hd | tt_025C_1v80 | nand2_4 | 14 | 10493 | 749.5 | 937 | 0 | 17.869 |
| hd | tt_025C_1v80 | nand3_1 | 21 | 12525 | 596.4 | 725 | 0 | 9.936 |
| hd | tt_025C_1v80 | nand3_2 | 21 | 12774 | 608.3 | 773 | 0 | 17.255 |
| hd | tt_025C_1v80 | nand3_4 | 21 | 12793 | 609.2 | 775 | 0 | 38.937 |
| hd | tt_025C_1v80 | nor2_1 | 14 | 16694 | 1192.4 | 1310 | 0 | 8.045 |
| hd | tt_025C_1v80 | nor2_2 | 14 | 16781 | 1198.6 | 1320 | 0 | 15.137 |
| hd | tt_025C_1v80 | nor2_4 | 14 | 16805 | 1200.4 | 1322 | 0 | 32.615 |
| hd | tt_025C_1v80 | o22ai_1 | 42 | 47240 | 1124.8 | 1418 | 0 | 45.298 |
| hd | tt_025C_1v80 | o22ai_2 | 42 | 47496 | 1130.9 | 1421 | 0 | 101.494 |
| hd | tt_025C_1v80 | xnor2_1 | 28 | 26959 | 962.8 | 1273 | 0 | 31.287 |
| hd | tt_025C_1v80 | xnor2_2 | 28 | 26853 | 959.0 | 1262 | 0 | 78.651 |
| hd | tt_025C_1v80 | xnor2_4 | 28 | 26911 | 961.1 | 1271 | 0 | 143.190 |
| hd | tt_060C_1v80 | a21oi_1 | 21 | 20697 | 985.6 | 1107 | 0 | 17.689 |
| hd | tt_060C_1v80 | buf_1 | 7 | 8100 | 1157.1 | 1309 | 0 | 4.670 |
| hd | tt_060C_1v80 | buf_2 | 7 | 8862 | 1266.0 | 1344 | 0 | 5.641 |
| hd | tt_060C_1v80 | inv_1 | 7 | 6058 | 865.4 | 944 | 0 | 1.807 |
| hd | tt_060C_1v80 | inv_2 | 7 | 6105 | 872.1 | 958 | 0 | 3.617 |
| hd | tt_060C_1v80 | inv_4 | 7 | 6119 | 874.1 | 963 | 0 | 5.577 |
| hd | tt_060C_1v80 | inv_8 | 7 | 6117 | 873.9 | 964 | 0 | 11.967 |
| hd | tt_060C_1v80 | mux2i_1 | 42 | 41391 | 985.5 | 1418 | 0 | 51.038 |
| hd | tt_060C_1v80 | nand2_1 | 14 | 9493 | 678.1 | 814 | 0 | 5.269 |
| hd | tt_060C_1v80 | nand3_1 | 21 | 11907 | 567.0 | 662 | 0 | 9.867 |
| hd | tt_060C_1v80 | nor2_1 | 14 | 15707 | 1121.9 | 1240 | 0 | 9.765 |
| hd | tt_060C_1v80 | o22ai_1 | 42 | 43298 | 1030.9 | 1293 | 0 | 46.609 |
| hd | tt_060C_1v80 | xnor2_1 | 28 | 24679 | 881.4 | 1175 | 0 | 28.083 |
| hdll | tt_025C_1v80 | a21oi_1 | 21 | 24011 | 1143.4 | 1305 | 0 | 15.309 |
| hdll | tt_025C_1v80 | a21oi_4 | 21 | 24148 | 1149.9 | 1356 | 0 | 53.927 |
| hdll | tt_025C_1v80 | buf_1 | 7 | 9471 | 1353.0 | 1488 | 0 | 4.130 |
| hdll | tt_025C_1v80 | buf_2 | 7 | 9559 | 1365.6 | 1398 | 0 | 6.320 |
| hdll | tt_025C_1v80 | inv_1 | 7 | 6786 | 969.4 | 1056 | 0 | 1.316 |
| hdll | tt_025C_1v80 | inv_2 | 7 | 6849 | 978.4 | 1086 | 0 | 2.987 |
| hdll | tt_025C_1v80 | inv_4 | 7 | 6859 | 979.9 | 1089 | 0 | 5.209 |
| hdll | tt_025C_1v80 | inv_8 | 7 | 6870 | 981.4 | 1091 | 0 | 13.365 |
| hdll | tt_025C_1v80 | mux2i_1 | 42 | 48896 | 1164.2 | 1751 | 0 | 50.616 |
| hdll | tt_025C_1v80 | mux2i_2 | 42 | 49358 | 1175.2 | 1812 | 0 | 86.900 |
| hdll | tt_025C_1v80 | mux2i_4 | 42 | 50467 | 1201.6 | 1940 | 0 | 167.187 |
| hdll | tt_025C_1v80 | nand2_1 | 14 | 10901 | 778.6 | 932 | 0 | 6.851 |
| hdll | tt_025C_1v80 | nand2_2 | 14 | 11097 | 792.6 | 983 | 0 | 9.124 |
| hdll | tt_025C_1v80 | nand2_4 | 14 | 11123 | 794.5 | 981 | 0 | 18.209 |
| hdll | tt_025C_1v80 | nand3_1 | 21 | 13275 | 632.1 | 770 | 0 | 10.399 |
| hdll | tt_025C_1v80 | nand3_2 | 21 | 13508 | 643.2 | 819 | 0 | 15.358 |
| hdll | tt_025C_1v80 | nand3_4 | 21 | 13534 | 644.5 | 822 | 0 | 28.045 |
| hdll | tt_025C_1v80 | nor2_1 | 14 | 17831 | 1273.6 | 1412 | 0 | 8.166 |
| hdll | tt_025C_1v80 | nor2_2 | 14 | 17944 | 1281.7 | 1415 | 0 | 15.082 |
| hdll | tt_025C_1v80 | nor2_4 | 14 | 17929 | 1280.6 | 1415 | 0 | 25.643 |
| hdll | tt_025C_1v80 | o22ai_1 | 42 | 50991 | 1214.1 | 1540 | 0 | 40.184 |
| hdll | tt_025C_1v80 | o22ai_2 | 42 | 51009 | 1214.5 | 1523 | 0 | 75.351 |
| hdll | tt_025C_1v80 | xnor2_1 | 28 | 28817 | 1029.2 | 1384 | 0 | 30.504 |
| hdll | tt_025C_1v80 | xnor2_2 | 28 | 28750 | 1026.8 | 1377 | 0 | 55.101 |
| hdll | tt_025C_1v80 | xnor2_4 | 28 | 28821 | 1029.3 | 1382 | 0 | 114.507 |
| hdll | tt_060C_1v80 | a21oi_1 | 21 | 22614 | 1076.9 | 1209 | 0 | 16.270 |
| hdll | tt_060C_1v80 | buf_1 | 7 | 8875 | 1267.9 | 1411 | 0 | 2.705 |
| hdll | tt_060C_1v80 | buf_2 | 7 | 9276 | 1325.1 | 1380 | 0 | 6.628 |
| hdll | tt_060C_1v80 | inv_1 | 7 | 6490 | 927.1 | 1010 | 0 | 0.921 |
| hdll | tt_060C_1v80 | inv_2 | 7 | 6552 | 936.0 | 1042 | 0 | 2.455 |
| hdll | tt_060C_1v80 | inv_4 | 7 | 6559 | 937.0 | 1042 | 0 | 3.410 |
| hdll | tt_060C_1v80 | inv_8 | 7 | 6552 | 936.0 | 1041 | 0 | 8.472 |
| hdll | tt_060C_1v80 | mux2i_1 | 42 | 45690 | 1087.9 | 1609 | 0 | 44.526 |
| hdll | tt_060C_1v80 | nand2_1 | 14 | 10238 | 731.3 | 873 | 0 | 4.101 |
| hdll | tt_060C_1v80 | nand3_1 | 21 | 12424 | 591.6 | 720 | 0 | 7.316 |
| hdll | tt_060C_1v80 | nor2_1 | 14 | 17001 | 1214.4 | 1352 | 0 | 6.395 |
| hdll | tt_060C_1v80 | o22ai_1 | 42 | 47632 | 1134.1 | 1434 | 0 | 35.110 |
| hdll | tt_060C_1v80 | xnor2_1 | 28 | 26950 | 962.5 | 1304 | 0 | 28.206 |

## Ring-oscillator decks

| kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | 1 | 5251 | 5251.0 | 5251 | 0 | 0.773 |
| hd | tt_060C_1v80 | 1 | 4931 | 4931.0 | 4931 | 0 | 0.403 |
| hdll | tt_025C_1v80 | 1 | 5594 | 5594.0 | 5594 | 0 | 0.351 |
| hdll | tt_060C_1v80 | 1 | 5316 | 5316.0 | 5316 | 0 | 0.599 |

## Path decks

| kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | 1 | 1421 | 1421.0 | 1421 | 0 | 49.150 |
| hd | tt_060C_1v80 | 1 | 1346 | 1346.0 | 1346 | 0 | 45.443 |
| hdll | tt_025C_1v80 | 1 | 1439 | 1439.0 | 1439 | 0 | 46.255 |
| hdll | tt_060C_1v80 | 1 | 1383 | 1383.0 | 1383 | 0 | 46.579 |

## Path decks of the variants' design

| flavour | kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | 1 | 1300 | 1300.0 | 1300 | 0 | 42.277 |
| extracted | hdll | tt_025C_1v80 | 1 | 1843 | 1843.0 | 1843 | 0 | 70.517 |

## Path decks of the boundary logic on other flavours

| flavour | kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| plain | hd | tt_025C_1v80 | 1 | 1449 | 1449.0 | 1449 | 0 | 46.466 |
| plain | hdll | tt_025C_1v80 | 1 | 1518 | 1518.0 | 1518 | 0 | 29.087 |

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
| Arc decks | 103 | 38936 | 24854892 | 638.4 | 3523 | 28 | 2810.395 |
| Capacitance decks | 103 | 1735 | 2205035 | 1270.9 | 3203 | 0 | 481.128 |
| Probe decks | 103 | 3470 | 2676330 | 771.3 | 3393 | 0 | 281.488 |
| Leakage decks | 103 | 0 | 0 | - | 0 | 0 | 0.000 |
| Chain decks | 77 | 1519 | 1537803 | 1012.4 | 1940 | 0 | 2324.078 |
| Ring-oscillator decks | 4 | 4 | 21092 | 5273.0 | 5594 | 0 | 2.125 |
| Path decks | 4 | 4 | 5589 | 1397.2 | 1439 | 0 | 187.426 |
| Path decks of the variants' design | 2 | 2 | 3143 | 1571.5 | 1843 | 0 | 112.794 |
| Path decks of the boundary logic on other flavours | 2 | 2 | 2967 | 1483.5 | 1518 | 0 | 75.553 |
| Standby decks of the boundary logic | 4 | 0 | 0 | - | 0 | 0 | 0.000 |
| all decks | 505 | 45672 | 31306851 | 685.5 | 5594 | 28 | 6274.986 |
