# Simulation cost

Written by scripts/cost_report.tcl (make cost); do not edit.

Every tran line of a deck is followed by `rusage trantime tranpoints rejected`, and the figures ngspice prints there are summed per deck. Timepoints are the points ngspice accepted, and rejected points are steps it tried and cut back. The seconds are ngspice's own transient analysis time, without circuit loading and measurements. It counts time the process waited for a core as well, so it depends on the machine's load, and the timepoints do not. A deck answered from the cache shows the figures of the run that filled the cache.

## Arc decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 600 | 355104 | 591.8 | 1591 | 0 | 33.694 |
| extracted | hd | tt_025C_1v80 | a21oi_2 | 928 | 541520 | 583.5 | 1714 | 0 | 53.374 |
| extracted | hd | tt_025C_1v80 | a21oi_4 | 840 | 547240 | 651.5 | 2817 | 0 | 135.924 |
| extracted | hd | tt_025C_1v80 | buf_1 | 102 | 57296 | 561.7 | 1477 | 0 | 4.227 |
| extracted | hd | tt_025C_1v80 | inv_1 | 254 | 129060 | 508.1 | 1419 | 0 | 6.346 |
| extracted | hd | tt_025C_1v80 | inv_2 | 302 | 158648 | 525.3 | 1531 | 0 | 12.574 |
| extracted | hd | tt_025C_1v80 | inv_4 | 276 | 155614 | 563.8 | 2079 | 0 | 18.442 |
| extracted | hd | tt_025C_1v80 | inv_8 | 302 | 172946 | 572.7 | 2363 | 0 | 35.344 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 464 | 310240 | 668.6 | 1714 | 0 | 45.794 |
| extracted | hd | tt_025C_1v80 | mux2i_2 | 464 | 345216 | 744.0 | 2064 | 0 | 80.079 |
| extracted | hd | tt_025C_1v80 | mux2i_4 | 536 | 435640 | 812.8 | 3523 | 0 | 115.788 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 340 | 180980 | 532.3 | 1461 | 0 | 13.582 |
| extracted | hd | tt_025C_1v80 | nand2_2 | 380 | 211916 | 557.7 | 1841 | 0 | 16.268 |
| extracted | hd | tt_025C_1v80 | nand2_4 | 380 | 227736 | 599.3 | 2655 | 0 | 27.898 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 402 | 240468 | 598.2 | 1532 | 0 | 23.296 |
| extracted | hd | tt_025C_1v80 | nand3_2 | 456 | 279726 | 613.4 | 2123 | 0 | 33.710 |
| extracted | hd | tt_025C_1v80 | nand3_4 | 456 | 304620 | 668.0 | 3295 | 0 | 53.738 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 332 | 185068 | 557.4 | 1533 | 0 | 13.926 |
| extracted | hd | tt_025C_1v80 | nor2_2 | 464 | 258960 | 558.1 | 1610 | 0 | 22.922 |
| extracted | hd | tt_025C_1v80 | nor2_4 | 420 | 258488 | 615.4 | 2443 | 0 | 32.602 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 696 | 476496 | 684.6 | 1754 | 0 | 57.077 |
| extracted | hd | tt_025C_1v80 | o22ai_2 | 696 | 554712 | 797.0 | 2330 | 0 | 71.150 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 464 | 282944 | 609.8 | 1593 | 0 | 38.132 |
| extracted | hd | tt_025C_1v80 | xnor2_2 | 464 | 314984 | 678.8 | 1770 | 0 | 49.687 |
| extracted | hd | tt_025C_1v80 | xnor2_4 | 608 | 435296 | 715.9 | 2916 | 0 | 132.342 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 520 | 309936 | 596.0 | 1609 | 0 | 30.981 |
| extracted | hd | tt_060C_1v80 | buf_1 | 88 | 51094 | 580.6 | 1496 | 0 | 3.854 |
| extracted | hd | tt_060C_1v80 | inv_1 | 230 | 117782 | 512.1 | 1435 | 0 | 5.480 |
| extracted | hd | tt_060C_1v80 | inv_2 | 254 | 134638 | 530.1 | 1510 | 0 | 8.050 |
| extracted | hd | tt_060C_1v80 | inv_4 | 254 | 139796 | 550.4 | 2137 | 0 | 13.502 |
| extracted | hd | tt_060C_1v80 | inv_8 | 278 | 157302 | 565.8 | 2341 | 0 | 30.955 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 464 | 311448 | 671.2 | 1736 | 0 | 43.888 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 300 | 165176 | 550.6 | 1477 | 0 | 12.599 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 402 | 238188 | 592.5 | 1565 | 0 | 22.804 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 300 | 168284 | 560.9 | 1551 | 0 | 12.115 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 696 | 477636 | 686.3 | 1775 | 0 | 57.674 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 464 | 282920 | 609.7 | 1611 | 0 | 37.885 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 464 | 301536 | 649.9 | 1801 | 0 | 28.972 |
| extracted | hdll | tt_025C_1v80 | a21oi_4 | 840 | 593752 | 706.8 | 2616 | 0 | 109.729 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 88 | 52956 | 601.8 | 1536 | 0 | 3.206 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 190 | 104522 | 550.1 | 1472 | 0 | 5.043 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 254 | 140086 | 551.5 | 1507 | 0 | 9.079 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 254 | 147110 | 579.2 | 1913 | 0 | 14.950 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 278 | 168420 | 605.8 | 3090 | 0 | 31.806 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 408 | 308528 | 756.2 | 2161 | 0 | 42.237 |
| extracted | hdll | tt_025C_1v80 | mux2i_2 | 408 | 343680 | 842.4 | 2060 | 0 | 57.051 |
| extracted | hdll | tt_025C_1v80 | mux2i_4 | 408 | 391808 | 960.3 | 3284 | 0 | 103.998 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 232 | 139308 | 600.5 | 1525 | 0 | 8.881 |
| extracted | hdll | tt_025C_1v80 | nand2_2 | 304 | 185760 | 611.1 | 1631 | 0 | 13.589 |
| extracted | hdll | tt_025C_1v80 | nand2_4 | 340 | 221116 | 650.3 | 2509 | 0 | 29.091 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 306 | 203478 | 665.0 | 1618 | 0 | 18.989 |
| extracted | hdll | tt_025C_1v80 | nand3_2 | 402 | 271962 | 676.5 | 1925 | 0 | 27.555 |
| extracted | hdll | tt_025C_1v80 | nand3_4 | 402 | 304176 | 756.7 | 3157 | 12 | 58.297 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 232 | 141984 | 612.0 | 1639 | 0 | 8.763 |
| extracted | hdll | tt_025C_1v80 | nor2_2 | 260 | 171196 | 658.4 | 1719 | 0 | 12.848 |
| extracted | hdll | tt_025C_1v80 | nor2_4 | 464 | 299640 | 645.8 | 2252 | 0 | 40.683 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 612 | 485340 | 793.0 | 2340 | 0 | 54.180 |
| extracted | hdll | tt_025C_1v80 | o22ai_2 | 612 | 558168 | 912.0 | 2338 | 0 | 80.651 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 408 | 275968 | 676.4 | 1820 | 0 | 34.120 |
| extracted | hdll | tt_025C_1v80 | xnor2_2 | 408 | 305736 | 749.4 | 1833 | 0 | 57.474 |
| extracted | hdll | tt_025C_1v80 | xnor2_4 | 536 | 428160 | 798.8 | 2698 | 0 | 134.788 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 464 | 303384 | 653.8 | 1830 | 0 | 23.719 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 88 | 53294 | 605.6 | 1560 | 0 | 3.137 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 190 | 104482 | 549.9 | 1492 | 0 | 4.539 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 254 | 140058 | 551.4 | 1527 | 0 | 9.102 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 254 | 146926 | 578.4 | 1929 | 0 | 14.916 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 232 | 146344 | 630.8 | 3109 | 0 | 26.666 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 408 | 312424 | 765.7 | 2211 | 0 | 34.515 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 232 | 139384 | 600.8 | 1545 | 0 | 9.418 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 306 | 204036 | 666.8 | 1640 | 0 | 17.454 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 232 | 142732 | 615.2 | 1664 | 0 | 9.110 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 612 | 491076 | 802.4 | 2390 | 0 | 47.802 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 408 | 278016 | 681.4 | 1849 | 0 | 28.770 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 920 | 468392 | 509.1 | 1620 | 0 | 43.250 |
| plain | hd | tt_025C_1v80 | buf_1 | 102 | 53624 | 525.7 | 1411 | 0 | 3.571 |
| plain | hd | tt_025C_1v80 | inv_1 | 326 | 163638 | 502.0 | 1377 | 0 | 7.756 |
| plain | hd | tt_025C_1v80 | inv_2 | 250 | 129620 | 518.5 | 1411 | 0 | 8.961 |
| plain | hd | tt_025C_1v80 | inv_4 | 270 | 145330 | 538.3 | 1875 | 0 | 15.380 |
| plain | hd | tt_025C_1v80 | inv_8 | 350 | 192902 | 551.1 | 2105 | 0 | 37.497 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 464 | 278384 | 600.0 | 1571 | 0 | 37.711 |
| plain | hd | tt_025C_1v80 | nand2_1 | 556 | 284896 | 512.4 | 1411 | 0 | 20.647 |
| plain | hd | tt_025C_1v80 | nand3_1 | 570 | 294516 | 516.7 | 1446 | 0 | 26.926 |
| plain | hd | tt_025C_1v80 | nor2_1 | 460 | 225408 | 490.0 | 1561 | 0 | 15.402 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 696 | 437820 | 629.1 | 1634 | 0 | 52.387 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 600 | 335352 | 558.9 | 1503 | 0 | 47.225 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 520 | 298848 | 574.7 | 1583 | 0 | 28.200 |
| plain | hdll | tt_025C_1v80 | buf_1 | 88 | 49492 | 562.4 | 1479 | 0 | 3.357 |
| plain | hdll | tt_025C_1v80 | inv_1 | 230 | 118274 | 514.2 | 1444 | 0 | 5.812 |
| plain | hdll | tt_025C_1v80 | inv_2 | 254 | 135994 | 535.4 | 1452 | 0 | 5.373 |
| plain | hdll | tt_025C_1v80 | inv_4 | 230 | 131832 | 573.2 | 1837 | 0 | 6.173 |
| plain | hdll | tt_025C_1v80 | inv_8 | 230 | 137362 | 597.2 | 2548 | 0 | 5.674 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 408 | 271664 | 665.8 | 1687 | 0 | 37.942 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 376 | 196596 | 522.9 | 1482 | 0 | 13.593 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 450 | 251226 | 558.3 | 1489 | 0 | 23.443 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 288 | 154844 | 537.7 | 1539 | 0 | 10.272 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 696 | 477840 | 686.6 | 1812 | 0 | 55.272 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 408 | 251528 | 616.5 | 1585 | 16 | 36.930 |

## Capacitance decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 25 | 28300 | 1132.0 | 1132 | 0 | 5.928 |
| extracted | hd | tt_025C_1v80 | a21oi_2 | 25 | 22675 | 907.0 | 907 | 0 | 5.143 |
| extracted | hd | tt_025C_1v80 | a21oi_4 | 25 | 29300 | 1172.0 | 1172 | 0 | 35.200 |
| extracted | hd | tt_025C_1v80 | buf_1 | 5 | 7185 | 1437.0 | 1437 | 0 | 1.128 |
| extracted | hd | tt_025C_1v80 | inv_1 | 5 | 4555 | 911.0 | 911 | 0 | 0.485 |
| extracted | hd | tt_025C_1v80 | inv_2 | 5 | 11350 | 2270.0 | 2270 | 0 | 1.470 |
| extracted | hd | tt_025C_1v80 | inv_4 | 5 | 16015 | 3203.0 | 3203 | 0 | 3.707 |
| extracted | hd | tt_025C_1v80 | inv_8 | 5 | 13695 | 2739.0 | 2739 | 0 | 6.131 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 30 | 33600 | 1120.0 | 1120 | 0 | 12.111 |
| extracted | hd | tt_025C_1v80 | mux2i_2 | 30 | 47550 | 1585.0 | 1585 | 0 | 38.658 |
| extracted | hd | tt_025C_1v80 | mux2i_4 | 30 | 23850 | 795.0 | 795 | 0 | 16.820 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 10 | 9090 | 909.0 | 909 | 0 | 1.484 |
| extracted | hd | tt_025C_1v80 | nand2_2 | 10 | 11760 | 1176.0 | 1176 | 0 | 5.564 |
| extracted | hd | tt_025C_1v80 | nand2_4 | 10 | 15250 | 1525.0 | 1525 | 0 | 5.258 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 15 | 9540 | 636.0 | 636 | 0 | 1.784 |
| extracted | hd | tt_025C_1v80 | nand3_2 | 15 | 17580 | 1172.0 | 1172 | 0 | 4.260 |
| extracted | hd | tt_025C_1v80 | nand3_4 | 15 | 22695 | 1513.0 | 1513 | 0 | 10.773 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 10 | 11380 | 1138.0 | 1138 | 0 | 2.848 |
| extracted | hd | tt_025C_1v80 | nor2_2 | 10 | 9110 | 911.0 | 911 | 0 | 1.789 |
| extracted | hd | tt_025C_1v80 | nor2_4 | 10 | 11760 | 1176.0 | 1176 | 0 | 4.611 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 60 | 66720 | 1112.0 | 1112 | 0 | 19.013 |
| extracted | hd | tt_025C_1v80 | o22ai_2 | 60 | 94620 | 1577.0 | 1577 | 0 | 33.688 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 20 | 22560 | 1128.0 | 1128 | 0 | 7.599 |
| extracted | hd | tt_025C_1v80 | xnor2_2 | 20 | 31800 | 1590.0 | 1590 | 0 | 11.496 |
| extracted | hd | tt_025C_1v80 | xnor2_4 | 20 | 15980 | 799.0 | 799 | 0 | 9.999 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 25 | 28850 | 1154.0 | 1154 | 0 | 6.602 |
| extracted | hd | tt_060C_1v80 | buf_1 | 5 | 6005 | 1201.0 | 1201 | 0 | 1.293 |
| extracted | hd | tt_060C_1v80 | inv_1 | 5 | 4640 | 928.0 | 928 | 0 | 0.450 |
| extracted | hd | tt_060C_1v80 | inv_2 | 5 | 5450 | 1090.0 | 1090 | 0 | 1.429 |
| extracted | hd | tt_060C_1v80 | inv_4 | 5 | 7735 | 1547.0 | 1547 | 0 | 2.595 |
| extracted | hd | tt_060C_1v80 | inv_8 | 5 | 9965 | 1993.0 | 1993 | 0 | 4.321 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 30 | 34200 | 1140.0 | 1140 | 0 | 10.518 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 10 | 6460 | 646.0 | 646 | 0 | 0.901 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 15 | 9390 | 626.0 | 626 | 0 | 1.999 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 10 | 11620 | 1162.0 | 1162 | 0 | 2.392 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 60 | 68040 | 1134.0 | 1134 | 0 | 18.467 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 20 | 23040 | 1152.0 | 1152 | 0 | 6.397 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 25 | 28200 | 1128.0 | 1128 | 0 | 5.804 |
| extracted | hdll | tt_025C_1v80 | a21oi_4 | 25 | 30775 | 1231.0 | 1231 | 0 | 15.248 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 5 | 6195 | 1239.0 | 1239 | 0 | 0.842 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 5 | 8260 | 1652.0 | 1652 | 0 | 0.942 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 5 | 5875 | 1175.0 | 1175 | 0 | 0.690 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 5 | 8180 | 1636.0 | 1636 | 0 | 2.027 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 5 | 10570 | 2114.0 | 2114 | 0 | 4.476 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 30 | 33240 | 1108.0 | 1108 | 0 | 11.953 |
| extracted | hdll | tt_025C_1v80 | mux2i_2 | 30 | 47160 | 1572.0 | 1572 | 0 | 17.358 |
| extracted | hdll | tt_025C_1v80 | mux2i_4 | 30 | 66780 | 2226.0 | 2226 | 0 | 38.208 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 10 | 16400 | 1640.0 | 1640 | 0 | 2.675 |
| extracted | hdll | tt_025C_1v80 | nand2_2 | 10 | 12570 | 1257.0 | 1257 | 0 | 3.207 |
| extracted | hdll | tt_025C_1v80 | nand2_4 | 10 | 16290 | 1629.0 | 1629 | 0 | 4.979 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 15 | 24390 | 1626.0 | 1626 | 0 | 5.310 |
| extracted | hdll | tt_025C_1v80 | nand3_2 | 15 | 12945 | 863.0 | 863 | 0 | 4.794 |
| extracted | hdll | tt_025C_1v80 | nand3_4 | 15 | 16230 | 1082.0 | 1082 | 0 | 10.453 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 10 | 11400 | 1140.0 | 1140 | 0 | 1.448 |
| extracted | hdll | tt_025C_1v80 | nor2_2 | 10 | 16060 | 1606.0 | 1606 | 0 | 2.338 |
| extracted | hdll | tt_025C_1v80 | nor2_4 | 10 | 12370 | 1237.0 | 1237 | 0 | 5.014 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 60 | 65520 | 1092.0 | 1092 | 0 | 20.268 |
| extracted | hdll | tt_025C_1v80 | o22ai_2 | 60 | 93840 | 1564.0 | 1564 | 0 | 29.802 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 20 | 22480 | 1124.0 | 1124 | 0 | 6.731 |
| extracted | hdll | tt_025C_1v80 | xnor2_2 | 20 | 31720 | 1586.0 | 1586 | 0 | 10.758 |
| extracted | hdll | tt_025C_1v80 | xnor2_4 | 20 | 16940 | 847.0 | 847 | 0 | 9.753 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 25 | 28250 | 1130.0 | 1130 | 0 | 7.206 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 5 | 6260 | 1252.0 | 1252 | 0 | 0.935 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 5 | 8260 | 1652.0 | 1652 | 0 | 0.947 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 5 | 5875 | 1175.0 | 1175 | 0 | 0.872 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 5 | 8190 | 1638.0 | 1638 | 0 | 2.149 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 5 | 9810 | 1962.0 | 1962 | 0 | 3.972 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 30 | 33240 | 1108.0 | 1108 | 0 | 11.530 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 10 | 16420 | 1642.0 | 1642 | 0 | 2.561 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 15 | 24435 | 1629.0 | 1629 | 0 | 5.736 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 10 | 11420 | 1142.0 | 1142 | 0 | 1.882 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 60 | 65640 | 1094.0 | 1094 | 0 | 19.613 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 20 | 22520 | 1126.0 | 1126 | 0 | 8.449 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 25 | 28500 | 1140.0 | 1140 | 0 | 5.124 |
| plain | hd | tt_025C_1v80 | buf_1 | 5 | 7195 | 1439.0 | 1439 | 0 | 0.973 |
| plain | hd | tt_025C_1v80 | inv_1 | 5 | 8070 | 1614.0 | 1614 | 0 | 0.879 |
| plain | hd | tt_025C_1v80 | inv_2 | 5 | 11370 | 2274.0 | 2274 | 0 | 1.438 |
| plain | hd | tt_025C_1v80 | inv_4 | 5 | 10325 | 2065.0 | 2065 | 0 | 2.412 |
| plain | hd | tt_025C_1v80 | inv_8 | 5 | 13705 | 2741.0 | 2741 | 0 | 5.628 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 30 | 34080 | 1136.0 | 1136 | 0 | 10.630 |
| plain | hd | tt_025C_1v80 | nand2_1 | 10 | 16100 | 1610.0 | 1610 | 0 | 2.450 |
| plain | hd | tt_025C_1v80 | nand3_1 | 15 | 13635 | 909.0 | 909 | 0 | 2.390 |
| plain | hd | tt_025C_1v80 | nor2_1 | 10 | 11480 | 1148.0 | 1148 | 0 | 1.983 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 60 | 67560 | 1126.0 | 1126 | 0 | 17.490 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 20 | 27440 | 1372.0 | 1372 | 0 | 7.898 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 25 | 30825 | 1233.0 | 1233 | 0 | 6.705 |
| plain | hdll | tt_025C_1v80 | buf_1 | 5 | 6650 | 1330.0 | 1330 | 0 | 1.262 |
| plain | hdll | tt_025C_1v80 | inv_1 | 5 | 8895 | 1779.0 | 1779 | 0 | 0.865 |
| plain | hdll | tt_025C_1v80 | inv_2 | 5 | 6195 | 1239.0 | 1239 | 0 | 0.701 |
| plain | hdll | tt_025C_1v80 | inv_4 | 5 | 8655 | 1731.0 | 1731 | 0 | 0.879 |
| plain | hdll | tt_025C_1v80 | inv_8 | 5 | 11150 | 2230.0 | 2230 | 0 | 1.086 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 30 | 36570 | 1219.0 | 1219 | 0 | 11.367 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 10 | 9560 | 956.0 | 956 | 0 | 1.386 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 15 | 10545 | 703.0 | 703 | 0 | 1.995 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 10 | 11490 | 1149.0 | 1149 | 0 | 1.595 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 60 | 73740 | 1229.0 | 1229 | 0 | 19.935 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 20 | 24540 | 1227.0 | 1227 | 0 | 7.474 |

## Probe decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 50 | 33420 | 668.4 | 1256 | 0 | 3.089 |
| extracted | hd | tt_025C_1v80 | a21oi_2 | 50 | 36470 | 729.4 | 1255 | 0 | 3.575 |
| extracted | hd | tt_025C_1v80 | a21oi_4 | 50 | 47110 | 942.2 | 2199 | 0 | 25.794 |
| extracted | hd | tt_025C_1v80 | buf_1 | 10 | 5834 | 583.4 | 1256 | 0 | 0.544 |
| extracted | hd | tt_025C_1v80 | inv_1 | 10 | 5978 | 597.8 | 1238 | 0 | 0.244 |
| extracted | hd | tt_025C_1v80 | inv_2 | 10 | 6642 | 664.2 | 1238 | 0 | 0.371 |
| extracted | hd | tt_025C_1v80 | inv_4 | 10 | 8518 | 851.8 | 1672 | 0 | 0.791 |
| extracted | hd | tt_025C_1v80 | inv_8 | 10 | 11570 | 1157.0 | 3299 | 0 | 2.394 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 60 | 42408 | 706.8 | 1255 | 0 | 6.450 |
| extracted | hd | tt_025C_1v80 | mux2i_2 | 60 | 50328 | 838.8 | 1525 | 0 | 23.111 |
| extracted | hd | tt_025C_1v80 | mux2i_4 | 60 | 67848 | 1130.8 | 2920 | 0 | 24.399 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 20 | 12196 | 609.8 | 1236 | 0 | 0.836 |
| extracted | hd | tt_025C_1v80 | nand2_2 | 20 | 14736 | 736.8 | 1234 | 0 | 3.273 |
| extracted | hd | tt_025C_1v80 | nand2_4 | 20 | 19332 | 966.6 | 2267 | 0 | 3.297 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 30 | 20214 | 673.8 | 1235 | 0 | 1.979 |
| extracted | hd | tt_025C_1v80 | nand3_2 | 30 | 23742 | 791.4 | 1477 | 0 | 3.566 |
| extracted | hd | tt_025C_1v80 | nand3_4 | 30 | 32532 | 1084.4 | 2909 | 0 | 6.593 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 20 | 12912 | 645.6 | 1256 | 0 | 1.069 |
| extracted | hd | tt_025C_1v80 | nor2_2 | 20 | 13744 | 687.2 | 1258 | 0 | 1.536 |
| extracted | hd | tt_025C_1v80 | nor2_4 | 20 | 17192 | 859.6 | 1819 | 0 | 3.122 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 120 | 86928 | 724.4 | 1254 | 0 | 11.435 |
| extracted | hd | tt_025C_1v80 | o22ai_2 | 120 | 108816 | 906.8 | 1815 | 0 | 15.921 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 40 | 25880 | 647.0 | 1251 | 0 | 3.479 |
| extracted | hd | tt_025C_1v80 | xnor2_2 | 40 | 30384 | 759.6 | 1252 | 0 | 4.437 |
| extracted | hd | tt_025C_1v80 | xnor2_4 | 40 | 38464 | 961.6 | 2311 | 0 | 10.778 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 50 | 31960 | 639.2 | 1271 | 0 | 3.938 |
| extracted | hd | tt_060C_1v80 | buf_1 | 10 | 5878 | 587.8 | 1270 | 0 | 0.634 |
| extracted | hd | tt_060C_1v80 | inv_1 | 10 | 5934 | 593.4 | 1252 | 0 | 0.262 |
| extracted | hd | tt_060C_1v80 | inv_2 | 10 | 6702 | 670.2 | 1253 | 0 | 0.738 |
| extracted | hd | tt_060C_1v80 | inv_4 | 10 | 8628 | 862.8 | 1720 | 0 | 1.080 |
| extracted | hd | tt_060C_1v80 | inv_8 | 10 | 11772 | 1177.2 | 3393 | 0 | 3.319 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 60 | 42444 | 707.4 | 1270 | 0 | 6.665 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 20 | 12464 | 623.2 | 1250 | 0 | 0.996 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 30 | 19968 | 665.6 | 1275 | 0 | 1.827 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 20 | 12680 | 634.0 | 1272 | 0 | 1.101 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 120 | 86784 | 723.2 | 1269 | 0 | 9.883 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 40 | 25800 | 645.0 | 1267 | 0 | 3.893 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 50 | 35770 | 715.4 | 1264 | 0 | 3.285 |
| extracted | hdll | tt_025C_1v80 | a21oi_4 | 50 | 47290 | 945.8 | 2194 | 0 | 8.587 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 10 | 5844 | 584.4 | 1267 | 0 | 0.376 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 10 | 5966 | 596.6 | 1254 | 0 | 0.288 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 10 | 6556 | 655.6 | 1254 | 0 | 0.401 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 10 | 8374 | 837.4 | 1626 | 0 | 0.766 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 10 | 11352 | 1135.2 | 3201 | 0 | 1.833 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 60 | 48708 | 811.8 | 1396 | 0 | 7.115 |
| extracted | hdll | tt_025C_1v80 | mux2i_2 | 60 | 50388 | 839.8 | 1540 | 0 | 8.153 |
| extracted | hdll | tt_025C_1v80 | mux2i_4 | 60 | 66696 | 1111.6 | 2867 | 0 | 24.119 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 20 | 12512 | 625.6 | 1251 | 0 | 0.866 |
| extracted | hdll | tt_025C_1v80 | nand2_2 | 20 | 14452 | 722.6 | 1250 | 0 | 1.699 |
| extracted | hdll | tt_025C_1v80 | nand2_4 | 20 | 18724 | 936.2 | 2231 | 0 | 2.570 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 30 | 19848 | 661.6 | 1250 | 0 | 1.998 |
| extracted | hdll | tt_025C_1v80 | nand3_2 | 30 | 24318 | 810.6 | 1459 | 0 | 2.997 |
| extracted | hdll | tt_025C_1v80 | nand3_4 | 30 | 33366 | 1112.2 | 2878 | 0 | 5.660 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 20 | 13400 | 670.0 | 1265 | 0 | 0.874 |
| extracted | hdll | tt_025C_1v80 | nor2_2 | 20 | 13980 | 699.0 | 1267 | 0 | 1.638 |
| extracted | hdll | tt_025C_1v80 | nor2_4 | 20 | 17368 | 868.4 | 1827 | 0 | 1.998 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 120 | 103104 | 859.2 | 1586 | 0 | 12.450 |
| extracted | hdll | tt_025C_1v80 | o22ai_2 | 120 | 109128 | 909.4 | 1814 | 0 | 15.992 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 40 | 28712 | 717.8 | 1257 | 0 | 4.719 |
| extracted | hdll | tt_025C_1v80 | xnor2_2 | 40 | 29952 | 748.8 | 1259 | 0 | 3.937 |
| extracted | hdll | tt_025C_1v80 | xnor2_4 | 40 | 39672 | 991.8 | 2288 | 0 | 9.900 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 50 | 36010 | 720.2 | 1281 | 0 | 3.496 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 10 | 5884 | 588.4 | 1284 | 0 | 0.359 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 10 | 5982 | 598.2 | 1271 | 0 | 0.263 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 10 | 6584 | 658.4 | 1270 | 0 | 0.544 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 10 | 8096 | 809.6 | 1647 | 0 | 0.822 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 10 | 11344 | 1134.4 | 3243 | 0 | 2.246 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 60 | 49380 | 823.0 | 1441 | 0 | 8.134 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 20 | 12552 | 627.6 | 1267 | 0 | 1.262 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 30 | 19956 | 665.2 | 1266 | 0 | 1.830 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 20 | 13480 | 674.0 | 1283 | 0 | 0.881 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 120 | 104424 | 870.2 | 1630 | 0 | 13.373 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 40 | 28920 | 723.0 | 1275 | 0 | 4.097 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 50 | 30260 | 605.2 | 1252 | 0 | 2.979 |
| plain | hd | tt_025C_1v80 | buf_1 | 10 | 5464 | 546.4 | 1251 | 0 | 0.386 |
| plain | hd | tt_025C_1v80 | inv_1 | 10 | 5722 | 572.2 | 1237 | 0 | 0.263 |
| plain | hd | tt_025C_1v80 | inv_2 | 10 | 6382 | 638.2 | 1238 | 0 | 0.580 |
| plain | hd | tt_025C_1v80 | inv_4 | 10 | 7854 | 785.4 | 1430 | 0 | 0.980 |
| plain | hd | tt_025C_1v80 | inv_8 | 10 | 10508 | 1050.8 | 2789 | 0 | 1.934 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 60 | 38064 | 634.4 | 1256 | 0 | 5.925 |
| plain | hd | tt_025C_1v80 | nand2_1 | 20 | 11960 | 598.0 | 1235 | 0 | 0.867 |
| plain | hd | tt_025C_1v80 | nand3_1 | 30 | 18438 | 614.6 | 1234 | 0 | 1.608 |
| plain | hd | tt_025C_1v80 | nor2_1 | 20 | 11660 | 583.0 | 1255 | 0 | 0.778 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 120 | 80016 | 666.8 | 1254 | 0 | 9.182 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 40 | 25344 | 633.6 | 1251 | 0 | 4.089 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 50 | 31580 | 631.6 | 1282 | 0 | 4.328 |
| plain | hdll | tt_025C_1v80 | buf_1 | 10 | 5530 | 553.0 | 1283 | 0 | 0.512 |
| plain | hdll | tt_025C_1v80 | inv_1 | 10 | 5712 | 571.2 | 1279 | 0 | 0.264 |
| plain | hdll | tt_025C_1v80 | inv_2 | 10 | 6394 | 639.4 | 1278 | 0 | 0.263 |
| plain | hdll | tt_025C_1v80 | inv_4 | 10 | 7914 | 791.4 | 1489 | 0 | 0.367 |
| plain | hdll | tt_025C_1v80 | inv_8 | 10 | 10900 | 1090.0 | 2902 | 0 | 0.558 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 60 | 41088 | 684.8 | 1286 | 0 | 6.700 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 20 | 11600 | 580.0 | 1276 | 0 | 0.856 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 30 | 17724 | 590.8 | 1260 | 0 | 1.709 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 20 | 12096 | 604.8 | 1285 | 0 | 0.839 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 120 | 87120 | 726.0 | 1285 | 0 | 12.027 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 40 | 25336 | 633.4 | 1280 | 0 | 3.840 |

## Leakage decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | a21oi_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | a21oi_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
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
| hd | tt_025C_1v80 | a21oi_1 | 21 | 22354 | 1064.5 | 1216 | 0 | 21.123 |
| hd | tt_025C_1v80 | a21oi_2 | 21 | 22371 | 1065.3 | 1217 | 0 | 29.109 |
| hd | tt_025C_1v80 | a21oi_4 | 21 | 22453 | 1069.2 | 1245 | 0 | 139.873 |
| hd | tt_025C_1v80 | buf_1 | 7 | 8674 | 1239.1 | 1380 | 0 | 5.188 |
| hd | tt_025C_1v80 | inv_1 | 7 | 6430 | 918.6 | 1001 | 0 | 1.690 |
| hd | tt_025C_1v80 | inv_2 | 7 | 6482 | 926.0 | 1016 | 0 | 3.915 |
| hd | tt_025C_1v80 | inv_4 | 7 | 6487 | 926.7 | 1023 | 0 | 8.673 |
| hd | tt_025C_1v80 | inv_8 | 7 | 6504 | 929.1 | 1024 | 0 | 18.011 |
| hd | tt_025C_1v80 | mux2i_1 | 42 | 45183 | 1075.8 | 1586 | 0 | 85.055 |
| hd | tt_025C_1v80 | mux2i_2 | 42 | 45614 | 1086.0 | 1651 | 0 | 227.852 |
| hd | tt_025C_1v80 | mux2i_4 | 42 | 46695 | 1111.8 | 1783 | 0 | 232.088 |
| hd | tt_025C_1v80 | nand2_1 | 14 | 10317 | 736.9 | 885 | 0 | 6.306 |
| hd | tt_025C_1v80 | nand2_2 | 14 | 10511 | 750.8 | 939 | 0 | 10.797 |
| hd | tt_025C_1v80 | nand2_4 | 14 | 10493 | 749.5 | 937 | 0 | 20.680 |
| hd | tt_025C_1v80 | nand3_1 | 21 | 12525 | 596.4 | 725 | 0 | 12.831 |
| hd | tt_025C_1v80 | nand3_2 | 21 | 12774 | 608.3 | 773 | 0 | 25.623 |
| hd | tt_025C_1v80 | nand3_4 | 21 | 12793 | 609.2 | 775 | 0 | 42.416 |
| hd | tt_025C_1v80 | nor2_1 | 14 | 16694 | 1192.4 | 1310 | 0 | 10.239 |
| hd | tt_025C_1v80 | nor2_2 | 14 | 16781 | 1198.6 | 1320 | 0 | 15.507 |
| hd | tt_025C_1v80 | nor2_4 | 14 | 16805 | 1200.4 | 1322 | 0 | 28.430 |
| hd | tt_025C_1v80 | o22ai_1 | 42 | 47240 | 1124.8 | 1418 | 0 | 62.989 |
| hd | tt_025C_1v80 | o22ai_2 | 42 | 47496 | 1130.9 | 1421 | 0 | 97.113 |
| hd | tt_025C_1v80 | xnor2_1 | 28 | 26959 | 962.8 | 1273 | 0 | 49.120 |
| hd | tt_025C_1v80 | xnor2_2 | 28 | 26853 | 959.0 | 1262 | 0 | 71.084 |
| hd | tt_025C_1v80 | xnor2_4 | 28 | 26911 | 961.1 | 1271 | 0 | 203.183 |
| hd | tt_060C_1v80 | a21oi_1 | 21 | 20697 | 985.6 | 1107 | 0 | 21.128 |
| hd | tt_060C_1v80 | buf_1 | 7 | 8100 | 1157.1 | 1309 | 0 | 4.877 |
| hd | tt_060C_1v80 | inv_1 | 7 | 6058 | 865.4 | 944 | 0 | 2.150 |
| hd | tt_060C_1v80 | inv_2 | 7 | 6105 | 872.1 | 958 | 0 | 3.845 |
| hd | tt_060C_1v80 | inv_4 | 7 | 6119 | 874.1 | 963 | 0 | 7.229 |
| hd | tt_060C_1v80 | inv_8 | 7 | 6117 | 873.9 | 964 | 0 | 16.324 |
| hd | tt_060C_1v80 | mux2i_1 | 42 | 41391 | 985.5 | 1418 | 0 | 81.005 |
| hd | tt_060C_1v80 | nand2_1 | 14 | 9493 | 678.1 | 814 | 0 | 5.703 |
| hd | tt_060C_1v80 | nand3_1 | 21 | 11907 | 567.0 | 662 | 0 | 12.104 |
| hd | tt_060C_1v80 | nor2_1 | 14 | 15707 | 1121.9 | 1240 | 0 | 9.738 |
| hd | tt_060C_1v80 | o22ai_1 | 42 | 43298 | 1030.9 | 1293 | 0 | 60.412 |
| hd | tt_060C_1v80 | xnor2_1 | 28 | 24679 | 881.4 | 1175 | 0 | 44.578 |
| hdll | tt_025C_1v80 | a21oi_1 | 21 | 24011 | 1143.4 | 1305 | 0 | 26.595 |
| hdll | tt_025C_1v80 | a21oi_4 | 21 | 24148 | 1149.9 | 1356 | 0 | 69.822 |
| hdll | tt_025C_1v80 | buf_1 | 7 | 9471 | 1353.0 | 1488 | 0 | 6.075 |
| hdll | tt_025C_1v80 | inv_1 | 7 | 6786 | 969.4 | 1056 | 0 | 2.206 |
| hdll | tt_025C_1v80 | inv_2 | 7 | 6849 | 978.4 | 1086 | 0 | 4.255 |
| hdll | tt_025C_1v80 | inv_4 | 7 | 6859 | 979.9 | 1089 | 0 | 8.106 |
| hdll | tt_025C_1v80 | inv_8 | 7 | 6870 | 981.4 | 1091 | 0 | 18.661 |
| hdll | tt_025C_1v80 | mux2i_1 | 42 | 48896 | 1164.2 | 1751 | 0 | 82.640 |
| hdll | tt_025C_1v80 | mux2i_2 | 42 | 49358 | 1175.2 | 1812 | 0 | 112.379 |
| hdll | tt_025C_1v80 | mux2i_4 | 42 | 50467 | 1201.6 | 1940 | 0 | 241.290 |
| hdll | tt_025C_1v80 | nand2_1 | 14 | 10901 | 778.6 | 932 | 0 | 6.783 |
| hdll | tt_025C_1v80 | nand2_2 | 14 | 11097 | 792.6 | 983 | 0 | 9.823 |
| hdll | tt_025C_1v80 | nand2_4 | 14 | 11123 | 794.5 | 981 | 0 | 27.044 |
| hdll | tt_025C_1v80 | nand3_1 | 21 | 13275 | 632.1 | 770 | 0 | 13.297 |
| hdll | tt_025C_1v80 | nand3_2 | 21 | 13508 | 643.2 | 819 | 0 | 18.103 |
| hdll | tt_025C_1v80 | nand3_4 | 21 | 13534 | 644.5 | 822 | 0 | 48.081 |
| hdll | tt_025C_1v80 | nor2_1 | 14 | 17831 | 1273.6 | 1412 | 0 | 11.369 |
| hdll | tt_025C_1v80 | nor2_2 | 14 | 17944 | 1281.7 | 1415 | 0 | 16.416 |
| hdll | tt_025C_1v80 | nor2_4 | 14 | 17929 | 1280.6 | 1415 | 0 | 33.569 |
| hdll | tt_025C_1v80 | o22ai_1 | 42 | 50991 | 1214.1 | 1540 | 0 | 69.229 |
| hdll | tt_025C_1v80 | o22ai_2 | 42 | 51009 | 1214.5 | 1523 | 0 | 103.951 |
| hdll | tt_025C_1v80 | xnor2_1 | 28 | 28817 | 1029.2 | 1384 | 0 | 51.013 |
| hdll | tt_025C_1v80 | xnor2_2 | 28 | 28750 | 1026.8 | 1377 | 0 | 69.522 |
| hdll | tt_025C_1v80 | xnor2_4 | 28 | 28821 | 1029.3 | 1382 | 0 | 160.370 |
| hdll | tt_060C_1v80 | a21oi_1 | 21 | 22614 | 1076.9 | 1209 | 0 | 21.723 |
| hdll | tt_060C_1v80 | buf_1 | 7 | 8875 | 1267.9 | 1411 | 0 | 5.030 |
| hdll | tt_060C_1v80 | inv_1 | 7 | 6490 | 927.1 | 1010 | 0 | 2.109 |
| hdll | tt_060C_1v80 | inv_2 | 7 | 6552 | 936.0 | 1042 | 0 | 3.867 |
| hdll | tt_060C_1v80 | inv_4 | 7 | 6559 | 937.0 | 1042 | 0 | 8.096 |
| hdll | tt_060C_1v80 | inv_8 | 7 | 6552 | 936.0 | 1041 | 0 | 17.773 |
| hdll | tt_060C_1v80 | mux2i_1 | 42 | 45690 | 1087.9 | 1609 | 0 | 67.575 |
| hdll | tt_060C_1v80 | nand2_1 | 14 | 10238 | 731.3 | 873 | 0 | 6.970 |
| hdll | tt_060C_1v80 | nand3_1 | 21 | 12424 | 591.6 | 720 | 0 | 13.340 |
| hdll | tt_060C_1v80 | nor2_1 | 14 | 17001 | 1214.4 | 1352 | 0 | 11.180 |
| hdll | tt_060C_1v80 | o22ai_1 | 42 | 47632 | 1134.1 | 1434 | 0 | 60.149 |
| hdll | tt_060C_1v80 | xnor2_1 | 28 | 26950 | 962.5 | 1304 | 0 | 43.425 |

## Ring-oscillator decks

| kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | 1 | 5251 | 5251.0 | 5251 | 0 | 0.672 |
| hd | tt_060C_1v80 | 1 | 4931 | 4931.0 | 4931 | 0 | 0.728 |
| hdll | tt_025C_1v80 | 1 | 5594 | 5594.0 | 5594 | 0 | 0.821 |
| hdll | tt_060C_1v80 | 1 | 5316 | 5316.0 | 5316 | 0 | 0.655 |

## Path decks

| kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | 1 | 1421 | 1421.0 | 1421 | 0 | 58.013 |
| hd | tt_060C_1v80 | 1 | 1346 | 1346.0 | 1346 | 0 | 54.139 |
| hdll | tt_025C_1v80 | 1 | 1439 | 1439.0 | 1439 | 0 | 59.334 |
| hdll | tt_060C_1v80 | 1 | 1383 | 1383.0 | 1383 | 0 | 52.117 |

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
| Arc decks | 97 | 38408 | 24467046 | 637.0 | 3523 | 28 | 3171.577 |
| Capacitance decks | 97 | 1705 | 2146300 | 1258.8 | 3203 | 0 | 699.793 |
| Probe decks | 97 | 3410 | 2626970 | 770.4 | 3393 | 0 | 417.781 |
| Leakage decks | 97 | 0 | 0 | - | 0 | 0 | 0.000 |
| Chain decks | 73 | 1491 | 1500892 | 1006.6 | 1940 | 0 | 3169.818 |
| Ring-oscillator decks | 4 | 4 | 21092 | 5273.0 | 5594 | 0 | 2.876 |
| Path decks | 4 | 4 | 5589 | 1397.2 | 1439 | 0 | 223.604 |
| Standby decks of the boundary logic | 4 | 0 | 0 | - | 0 | 0 | 0.000 |
| all decks | 473 | 45022 | 30767889 | 683.4 | 5594 | 28 | 7685.449 |
