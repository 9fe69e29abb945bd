# Simulation cost

Written by scripts/cost_report.tcl (make cost); do not edit.

Every tran line of a deck is followed by `rusage trantime tranpoints rejected`, and the figures ngspice prints there are summed per deck. Timepoints are the points ngspice accepted, and rejected points are steps it tried and cut back. The seconds are ngspice's own transient analysis time, without circuit loading and measurements. It counts time the process waited for a core as well, so it depends on the machine's load, and the timepoints do not. A deck answered from the cache shows the figures of the run that filled the cache.

## Arc decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 600 | 355104 | 591.8 | 1591 | 0 | 33.912 |
| extracted | hd | tt_025C_1v80 | a21oi_2 | 928 | 541520 | 583.5 | 1714 | 0 | 50.903 |
| extracted | hd | tt_025C_1v80 | a21oi_4 | 840 | 547240 | 651.5 | 2817 | 0 | 154.256 |
| extracted | hd | tt_025C_1v80 | buf_1 | 102 | 57296 | 561.7 | 1477 | 0 | 3.385 |
| extracted | hd | tt_025C_1v80 | buf_2 | 88 | 63154 | 717.7 | 2300 | 0 | 5.216 |
| extracted | hd | tt_025C_1v80 | inv_1 | 254 | 129060 | 508.1 | 1419 | 0 | 5.088 |
| extracted | hd | tt_025C_1v80 | inv_2 | 302 | 158648 | 525.3 | 1531 | 0 | 6.956 |
| extracted | hd | tt_025C_1v80 | inv_4 | 276 | 155614 | 563.8 | 2079 | 0 | 15.699 |
| extracted | hd | tt_025C_1v80 | inv_8 | 302 | 172946 | 572.7 | 2363 | 0 | 25.031 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 464 | 310240 | 668.6 | 1714 | 0 | 37.974 |
| extracted | hd | tt_025C_1v80 | mux2i_2 | 464 | 345216 | 744.0 | 2064 | 0 | 47.919 |
| extracted | hd | tt_025C_1v80 | mux2i_4 | 536 | 435640 | 812.8 | 3523 | 0 | 159.076 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 340 | 180980 | 532.3 | 1461 | 0 | 8.781 |
| extracted | hd | tt_025C_1v80 | nand2_2 | 380 | 211916 | 557.7 | 1841 | 0 | 21.234 |
| extracted | hd | tt_025C_1v80 | nand2_4 | 380 | 227736 | 599.3 | 2655 | 0 | 33.043 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 402 | 240468 | 598.2 | 1532 | 0 | 22.585 |
| extracted | hd | tt_025C_1v80 | nand3_2 | 456 | 279726 | 613.4 | 2123 | 0 | 26.912 |
| extracted | hd | tt_025C_1v80 | nand3_4 | 456 | 304620 | 668.0 | 3295 | 0 | 64.474 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 332 | 185068 | 557.4 | 1533 | 0 | 8.897 |
| extracted | hd | tt_025C_1v80 | nor2_2 | 464 | 258960 | 558.1 | 1610 | 0 | 28.341 |
| extracted | hd | tt_025C_1v80 | nor2_4 | 420 | 258488 | 615.4 | 2443 | 0 | 50.235 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 696 | 476496 | 684.6 | 1754 | 0 | 44.312 |
| extracted | hd | tt_025C_1v80 | o22ai_2 | 696 | 554712 | 797.0 | 2330 | 0 | 89.907 |
| extracted | hd | tt_025C_1v80 | o22ai_4 | 912 | 752124 | 824.7 | 3937 | 0 | 242.534 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 464 | 282944 | 609.8 | 1593 | 0 | 24.224 |
| extracted | hd | tt_025C_1v80 | xnor2_2 | 464 | 314984 | 678.8 | 1770 | 0 | 76.810 |
| extracted | hd | tt_025C_1v80 | xnor2_4 | 608 | 435296 | 715.9 | 2916 | 0 | 143.735 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 520 | 309936 | 596.0 | 1609 | 0 | 17.844 |
| extracted | hd | tt_060C_1v80 | a21oi_2 | 928 | 530112 | 571.2 | 1690 | 0 | 66.908 |
| extracted | hd | tt_060C_1v80 | a21oi_4 | 840 | 536240 | 638.4 | 2785 | 0 | 93.845 |
| extracted | hd | tt_060C_1v80 | buf_1 | 88 | 51094 | 580.6 | 1496 | 0 | 3.119 |
| extracted | hd | tt_060C_1v80 | buf_2 | 88 | 63256 | 718.8 | 2275 | 0 | 5.122 |
| extracted | hd | tt_060C_1v80 | inv_1 | 230 | 117782 | 512.1 | 1435 | 0 | 4.690 |
| extracted | hd | tt_060C_1v80 | inv_2 | 254 | 134638 | 530.1 | 1510 | 0 | 4.797 |
| extracted | hd | tt_060C_1v80 | inv_4 | 254 | 139796 | 550.4 | 2137 | 0 | 14.059 |
| extracted | hd | tt_060C_1v80 | inv_8 | 278 | 157302 | 565.8 | 2341 | 0 | 16.934 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 464 | 311448 | 671.2 | 1736 | 0 | 29.517 |
| extracted | hd | tt_060C_1v80 | mux2i_2 | 464 | 339872 | 732.5 | 2045 | 0 | 53.638 |
| extracted | hd | tt_060C_1v80 | mux2i_4 | 536 | 429896 | 802.0 | 3525 | 0 | 184.227 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 300 | 165176 | 550.6 | 1477 | 0 | 6.339 |
| extracted | hd | tt_060C_1v80 | nand2_2 | 380 | 207540 | 546.2 | 1820 | 0 | 14.971 |
| extracted | hd | tt_060C_1v80 | nand2_4 | 380 | 223188 | 587.3 | 2628 | 0 | 28.742 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 402 | 238188 | 592.5 | 1565 | 0 | 22.295 |
| extracted | hd | tt_060C_1v80 | nand3_2 | 456 | 281820 | 618.0 | 2101 | 0 | 43.874 |
| extracted | hd | tt_060C_1v80 | nand3_4 | 456 | 305712 | 670.4 | 3274 | 0 | 72.616 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 300 | 168284 | 560.9 | 1551 | 0 | 6.383 |
| extracted | hd | tt_060C_1v80 | nor2_2 | 464 | 253416 | 546.2 | 1576 | 0 | 23.985 |
| extracted | hd | tt_060C_1v80 | nor2_4 | 420 | 253172 | 602.8 | 2414 | 0 | 34.234 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 696 | 477636 | 686.3 | 1775 | 0 | 46.602 |
| extracted | hd | tt_060C_1v80 | o22ai_2 | 696 | 546444 | 785.1 | 2309 | 0 | 86.882 |
| extracted | hd | tt_060C_1v80 | o22ai_4 | 912 | 740604 | 812.1 | 3912 | 0 | 256.312 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 464 | 282920 | 609.7 | 1611 | 0 | 33.051 |
| extracted | hd | tt_060C_1v80 | xnor2_2 | 464 | 308648 | 665.2 | 1744 | 0 | 78.134 |
| extracted | hd | tt_060C_1v80 | xnor2_4 | 608 | 426704 | 701.8 | 2883 | 0 | 148.270 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 464 | 301536 | 649.9 | 1801 | 0 | 15.826 |
| extracted | hdll | tt_025C_1v80 | a21oi_4 | 840 | 593752 | 706.8 | 2616 | 0 | 124.266 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 88 | 52956 | 601.8 | 1536 | 0 | 1.900 |
| extracted | hdll | tt_025C_1v80 | buf_2 | 88 | 69006 | 784.2 | 2226 | 0 | 3.290 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 190 | 104522 | 550.1 | 1472 | 0 | 4.045 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 254 | 140086 | 551.5 | 1507 | 0 | 4.926 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 254 | 147110 | 579.2 | 1913 | 0 | 9.082 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 278 | 168420 | 605.8 | 3090 | 0 | 31.037 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 408 | 308528 | 756.2 | 2161 | 0 | 26.458 |
| extracted | hdll | tt_025C_1v80 | mux2i_2 | 408 | 343680 | 842.4 | 2060 | 0 | 82.737 |
| extracted | hdll | tt_025C_1v80 | mux2i_4 | 408 | 391808 | 960.3 | 3284 | 0 | 153.629 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 232 | 139308 | 600.5 | 1525 | 0 | 5.470 |
| extracted | hdll | tt_025C_1v80 | nand2_2 | 304 | 185760 | 611.1 | 1631 | 0 | 12.088 |
| extracted | hdll | tt_025C_1v80 | nand2_4 | 340 | 221116 | 650.3 | 2509 | 0 | 25.788 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 306 | 203478 | 665.0 | 1618 | 0 | 11.211 |
| extracted | hdll | tt_025C_1v80 | nand3_2 | 402 | 271962 | 676.5 | 1925 | 0 | 42.996 |
| extracted | hdll | tt_025C_1v80 | nand3_4 | 402 | 304176 | 756.7 | 3157 | 12 | 57.216 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 232 | 141984 | 612.0 | 1639 | 0 | 5.345 |
| extracted | hdll | tt_025C_1v80 | nor2_2 | 260 | 171196 | 658.4 | 1719 | 0 | 11.048 |
| extracted | hdll | tt_025C_1v80 | nor2_4 | 464 | 299640 | 645.8 | 2252 | 0 | 50.057 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 612 | 485340 | 793.0 | 2340 | 0 | 36.878 |
| extracted | hdll | tt_025C_1v80 | o22ai_2 | 612 | 558168 | 912.0 | 2338 | 0 | 116.787 |
| extracted | hdll | tt_025C_1v80 | o22ai_4 | 612 | 642156 | 1049.3 | 3785 | 0 | 149.572 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 408 | 275968 | 676.4 | 1820 | 0 | 34.321 |
| extracted | hdll | tt_025C_1v80 | xnor2_2 | 408 | 305736 | 749.4 | 1833 | 0 | 59.922 |
| extracted | hdll | tt_025C_1v80 | xnor2_4 | 536 | 428160 | 798.8 | 2698 | 0 | 196.919 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 464 | 303384 | 653.8 | 1830 | 0 | 27.842 |
| extracted | hdll | tt_060C_1v80 | a21oi_4 | 840 | 596344 | 709.9 | 2655 | 0 | 131.831 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 88 | 53294 | 605.6 | 1560 | 0 | 3.283 |
| extracted | hdll | tt_060C_1v80 | buf_2 | 88 | 68746 | 781.2 | 2199 | 0 | 3.389 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 190 | 104482 | 549.9 | 1492 | 0 | 4.083 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 254 | 140058 | 551.4 | 1527 | 0 | 8.408 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 254 | 146926 | 578.4 | 1929 | 0 | 14.891 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 232 | 146344 | 630.8 | 3109 | 0 | 17.451 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 408 | 312424 | 765.7 | 2211 | 0 | 25.852 |
| extracted | hdll | tt_060C_1v80 | mux2i_2 | 408 | 347408 | 851.5 | 2093 | 0 | 60.941 |
| extracted | hdll | tt_060C_1v80 | mux2i_4 | 408 | 395984 | 970.5 | 3355 | 0 | 127.891 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 232 | 139384 | 600.8 | 1545 | 0 | 9.086 |
| extracted | hdll | tt_060C_1v80 | nand2_2 | 304 | 185736 | 611.0 | 1639 | 0 | 11.521 |
| extracted | hdll | tt_060C_1v80 | nand2_4 | 340 | 221012 | 650.0 | 2538 | 0 | 26.083 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 306 | 204036 | 666.8 | 1640 | 0 | 18.699 |
| extracted | hdll | tt_060C_1v80 | nand3_2 | 402 | 272454 | 677.7 | 1945 | 0 | 25.191 |
| extracted | hdll | tt_060C_1v80 | nand3_4 | 402 | 304854 | 758.3 | 3209 | 0 | 52.993 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 232 | 142732 | 615.2 | 1664 | 0 | 7.642 |
| extracted | hdll | tt_060C_1v80 | nor2_2 | 260 | 171624 | 660.1 | 1741 | 0 | 10.667 |
| extracted | hdll | tt_060C_1v80 | nor2_4 | 464 | 300196 | 647.0 | 2281 | 0 | 59.120 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 612 | 491076 | 802.4 | 2390 | 0 | 57.751 |
| extracted | hdll | tt_060C_1v80 | o22ai_2 | 612 | 565308 | 923.7 | 2381 | 0 | 74.933 |
| extracted | hdll | tt_060C_1v80 | o22ai_4 | 612 | 650328 | 1062.6 | 3874 | 0 | 195.676 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 408 | 278016 | 681.4 | 1849 | 0 | 36.290 |
| extracted | hdll | tt_060C_1v80 | xnor2_2 | 408 | 307272 | 753.1 | 1859 | 0 | 69.021 |
| extracted | hdll | tt_060C_1v80 | xnor2_4 | 536 | 430288 | 802.8 | 2739 | 0 | 127.005 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 920 | 468392 | 509.1 | 1620 | 0 | 28.967 |
| plain | hd | tt_025C_1v80 | a21oi_2 | 1208 | 663368 | 549.1 | 1579 | 0 | 82.694 |
| plain | hd | tt_025C_1v80 | a21oi_4 | 1016 | 605104 | 595.6 | 2362 | 0 | 106.704 |
| plain | hd | tt_025C_1v80 | buf_1 | 102 | 53624 | 525.7 | 1411 | 0 | 2.624 |
| plain | hd | tt_025C_1v80 | buf_2 | 88 | 59098 | 671.6 | 2009 | 0 | 3.988 |
| plain | hd | tt_025C_1v80 | inv_1 | 326 | 163638 | 502.0 | 1377 | 0 | 5.710 |
| plain | hd | tt_025C_1v80 | inv_2 | 250 | 129620 | 518.5 | 1411 | 0 | 6.253 |
| plain | hd | tt_025C_1v80 | inv_4 | 270 | 145330 | 538.3 | 1875 | 0 | 10.571 |
| plain | hd | tt_025C_1v80 | inv_8 | 350 | 192902 | 551.1 | 2105 | 0 | 25.279 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 464 | 278384 | 600.0 | 1571 | 0 | 25.087 |
| plain | hd | tt_025C_1v80 | mux2i_2 | 536 | 354304 | 661.0 | 1695 | 0 | 74.656 |
| plain | hd | tt_025C_1v80 | mux2i_4 | 608 | 431688 | 710.0 | 2857 | 0 | 162.251 |
| plain | hd | tt_025C_1v80 | nand2_1 | 556 | 284896 | 512.4 | 1411 | 0 | 16.300 |
| plain | hd | tt_025C_1v80 | nand2_2 | 420 | 227040 | 540.6 | 1621 | 0 | 15.156 |
| plain | hd | tt_025C_1v80 | nand2_4 | 460 | 266008 | 578.3 | 2244 | 0 | 29.447 |
| plain | hd | tt_025C_1v80 | nand3_1 | 570 | 294516 | 516.7 | 1446 | 0 | 14.675 |
| plain | hd | tt_025C_1v80 | nand3_2 | 570 | 316296 | 554.9 | 1832 | 0 | 27.744 |
| plain | hd | tt_025C_1v80 | nand3_4 | 630 | 386286 | 613.2 | 2678 | 0 | 96.261 |
| plain | hd | tt_025C_1v80 | nor2_1 | 460 | 225408 | 490.0 | 1561 | 0 | 11.160 |
| plain | hd | tt_025C_1v80 | nor2_2 | 604 | 318356 | 527.1 | 1528 | 0 | 32.343 |
| plain | hd | tt_025C_1v80 | nor2_4 | 508 | 288204 | 567.3 | 2050 | 0 | 33.881 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 696 | 437820 | 629.1 | 1634 | 0 | 40.242 |
| plain | hd | tt_025C_1v80 | o22ai_2 | 804 | 560892 | 697.6 | 1889 | 0 | 91.315 |
| plain | hd | tt_025C_1v80 | o22ai_4 | 912 | 685236 | 751.4 | 3254 | 0 | 196.421 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 600 | 335352 | 558.9 | 1503 | 0 | 30.899 |
| plain | hd | tt_025C_1v80 | xnor2_2 | 928 | 516896 | 557.0 | 1583 | 0 | 94.976 |
| plain | hd | tt_025C_1v80 | xnor2_4 | 928 | 552480 | 595.3 | 2373 | 0 | 199.042 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 520 | 298848 | 574.7 | 1583 | 0 | 25.439 |
| plain | hdll | tt_025C_1v80 | a21oi_2 | 680 | 418480 | 615.4 | 1681 | 0 | 35.128 |
| plain | hdll | tt_025C_1v80 | a21oi_4 | 840 | 537992 | 640.5 | 2308 | 0 | 37.650 |
| plain | hdll | tt_025C_1v80 | buf_1 | 88 | 49492 | 562.4 | 1479 | 0 | 2.063 |
| plain | hdll | tt_025C_1v80 | buf_2 | 88 | 64586 | 733.9 | 2098 | 0 | 3.451 |
| plain | hdll | tt_025C_1v80 | inv_1 | 230 | 118274 | 514.2 | 1444 | 0 | 2.798 |
| plain | hdll | tt_025C_1v80 | inv_2 | 254 | 135994 | 535.4 | 1452 | 0 | 4.300 |
| plain | hdll | tt_025C_1v80 | inv_4 | 230 | 131832 | 573.2 | 1837 | 0 | 4.571 |
| plain | hdll | tt_025C_1v80 | inv_8 | 230 | 137362 | 597.2 | 2548 | 0 | 4.753 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 408 | 271664 | 665.8 | 1687 | 0 | 27.496 |
| plain | hdll | tt_025C_1v80 | mux2i_2 | 408 | 302240 | 740.8 | 1851 | 0 | 31.347 |
| plain | hdll | tt_025C_1v80 | mux2i_4 | 408 | 346328 | 848.8 | 2898 | 0 | 35.138 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 376 | 196596 | 522.9 | 1482 | 0 | 11.514 |
| plain | hdll | tt_025C_1v80 | nand2_2 | 340 | 191548 | 563.4 | 1551 | 0 | 11.431 |
| plain | hdll | tt_025C_1v80 | nand2_4 | 380 | 226308 | 595.5 | 2241 | 0 | 13.400 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 450 | 251226 | 558.3 | 1489 | 0 | 20.678 |
| plain | hdll | tt_025C_1v80 | nand3_2 | 456 | 267660 | 587.0 | 1580 | 0 | 21.893 |
| plain | hdll | tt_025C_1v80 | nand3_4 | 456 | 290958 | 638.1 | 2427 | 0 | 19.420 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 288 | 154844 | 537.7 | 1539 | 0 | 9.117 |
| plain | hdll | tt_025C_1v80 | nor2_2 | 340 | 200900 | 590.9 | 1623 | 0 | 11.821 |
| plain | hdll | tt_025C_1v80 | nor2_4 | 420 | 255412 | 608.1 | 2015 | 0 | 11.141 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 696 | 477840 | 686.6 | 1812 | 0 | 49.899 |
| plain | hdll | tt_025C_1v80 | o22ai_2 | 612 | 484092 | 791.0 | 2063 | 0 | 51.260 |
| plain | hdll | tt_025C_1v80 | o22ai_4 | 612 | 559416 | 914.1 | 3313 | 0 | 58.682 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 408 | 251528 | 616.5 | 1585 | 16 | 30.076 |
| plain | hdll | tt_025C_1v80 | xnor2_2 | 464 | 301880 | 650.6 | 1685 | 0 | 21.632 |
| plain | hdll | tt_025C_1v80 | xnor2_4 | 536 | 374712 | 699.1 | 2314 | 0 | 30.004 |

## Capacitance decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 25 | 28300 | 1132.0 | 1132 | 0 | 5.480 |
| extracted | hd | tt_025C_1v80 | a21oi_2 | 25 | 22675 | 907.0 | 907 | 0 | 5.612 |
| extracted | hd | tt_025C_1v80 | a21oi_4 | 25 | 29300 | 1172.0 | 1172 | 0 | 17.760 |
| extracted | hd | tt_025C_1v80 | buf_1 | 5 | 7185 | 1437.0 | 1437 | 0 | 0.969 |
| extracted | hd | tt_025C_1v80 | buf_2 | 5 | 9320 | 1864.0 | 1864 | 0 | 1.859 |
| extracted | hd | tt_025C_1v80 | inv_1 | 5 | 4555 | 911.0 | 911 | 0 | 0.448 |
| extracted | hd | tt_025C_1v80 | inv_2 | 5 | 11350 | 2270.0 | 2270 | 0 | 1.547 |
| extracted | hd | tt_025C_1v80 | inv_4 | 5 | 16015 | 3203.0 | 3203 | 0 | 3.304 |
| extracted | hd | tt_025C_1v80 | inv_8 | 5 | 13695 | 2739.0 | 2739 | 0 | 4.933 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 30 | 33600 | 1120.0 | 1120 | 0 | 8.255 |
| extracted | hd | tt_025C_1v80 | mux2i_2 | 30 | 47550 | 1585.0 | 1585 | 0 | 19.750 |
| extracted | hd | tt_025C_1v80 | mux2i_4 | 30 | 23850 | 795.0 | 795 | 0 | 17.461 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 10 | 9090 | 909.0 | 909 | 0 | 1.339 |
| extracted | hd | tt_025C_1v80 | nand2_2 | 10 | 11760 | 1176.0 | 1176 | 0 | 2.618 |
| extracted | hd | tt_025C_1v80 | nand2_4 | 10 | 15250 | 1525.0 | 1525 | 0 | 5.809 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 15 | 9540 | 636.0 | 636 | 0 | 1.718 |
| extracted | hd | tt_025C_1v80 | nand3_2 | 15 | 17580 | 1172.0 | 1172 | 0 | 5.462 |
| extracted | hd | tt_025C_1v80 | nand3_4 | 15 | 22695 | 1513.0 | 1513 | 0 | 11.439 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 10 | 11380 | 1138.0 | 1138 | 0 | 1.653 |
| extracted | hd | tt_025C_1v80 | nor2_2 | 10 | 9110 | 911.0 | 911 | 0 | 2.022 |
| extracted | hd | tt_025C_1v80 | nor2_4 | 10 | 11760 | 1176.0 | 1176 | 0 | 4.647 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 60 | 66720 | 1112.0 | 1112 | 0 | 15.600 |
| extracted | hd | tt_025C_1v80 | o22ai_2 | 60 | 94620 | 1577.0 | 1577 | 0 | 34.648 |
| extracted | hd | tt_025C_1v80 | o22ai_4 | 60 | 48060 | 801.0 | 801 | 0 | 39.471 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 20 | 22560 | 1128.0 | 1128 | 0 | 7.292 |
| extracted | hd | tt_025C_1v80 | xnor2_2 | 20 | 31800 | 1590.0 | 1590 | 0 | 15.187 |
| extracted | hd | tt_025C_1v80 | xnor2_4 | 20 | 15980 | 799.0 | 799 | 0 | 15.022 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 25 | 28850 | 1154.0 | 1154 | 0 | 5.808 |
| extracted | hd | tt_060C_1v80 | a21oi_2 | 25 | 22675 | 907.0 | 907 | 0 | 6.431 |
| extracted | hd | tt_060C_1v80 | a21oi_4 | 25 | 29300 | 1172.0 | 1172 | 0 | 17.085 |
| extracted | hd | tt_060C_1v80 | buf_1 | 5 | 6005 | 1201.0 | 1201 | 0 | 0.587 |
| extracted | hd | tt_060C_1v80 | buf_2 | 5 | 9490 | 1898.0 | 1898 | 0 | 0.969 |
| extracted | hd | tt_060C_1v80 | inv_1 | 5 | 4640 | 928.0 | 928 | 0 | 0.433 |
| extracted | hd | tt_060C_1v80 | inv_2 | 5 | 5450 | 1090.0 | 1090 | 0 | 0.751 |
| extracted | hd | tt_060C_1v80 | inv_4 | 5 | 7735 | 1547.0 | 1547 | 0 | 1.668 |
| extracted | hd | tt_060C_1v80 | inv_8 | 5 | 9965 | 1993.0 | 1993 | 0 | 2.166 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 30 | 34200 | 1140.0 | 1140 | 0 | 9.875 |
| extracted | hd | tt_060C_1v80 | mux2i_2 | 30 | 47550 | 1585.0 | 1585 | 0 | 21.176 |
| extracted | hd | tt_060C_1v80 | mux2i_4 | 30 | 23850 | 795.0 | 795 | 0 | 23.272 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 10 | 6460 | 646.0 | 646 | 0 | 0.620 |
| extracted | hd | tt_060C_1v80 | nand2_2 | 10 | 11760 | 1176.0 | 1176 | 0 | 2.676 |
| extracted | hd | tt_060C_1v80 | nand2_4 | 10 | 15250 | 1525.0 | 1525 | 0 | 5.628 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 15 | 9390 | 626.0 | 626 | 0 | 1.802 |
| extracted | hd | tt_060C_1v80 | nand3_2 | 15 | 17580 | 1172.0 | 1172 | 0 | 5.479 |
| extracted | hd | tt_060C_1v80 | nand3_4 | 15 | 22695 | 1513.0 | 1513 | 0 | 10.202 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 10 | 11620 | 1162.0 | 1162 | 0 | 1.050 |
| extracted | hd | tt_060C_1v80 | nor2_2 | 10 | 9110 | 911.0 | 911 | 0 | 2.245 |
| extracted | hd | tt_060C_1v80 | nor2_4 | 10 | 11760 | 1176.0 | 1176 | 0 | 4.776 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 60 | 68040 | 1134.0 | 1134 | 0 | 15.309 |
| extracted | hd | tt_060C_1v80 | o22ai_2 | 60 | 94620 | 1577.0 | 1577 | 0 | 39.649 |
| extracted | hd | tt_060C_1v80 | o22ai_4 | 60 | 48060 | 801.0 | 801 | 0 | 39.643 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 20 | 23040 | 1152.0 | 1152 | 0 | 6.513 |
| extracted | hd | tt_060C_1v80 | xnor2_2 | 20 | 31800 | 1590.0 | 1590 | 0 | 15.310 |
| extracted | hd | tt_060C_1v80 | xnor2_4 | 20 | 15980 | 799.0 | 799 | 0 | 13.320 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 25 | 28200 | 1128.0 | 1128 | 0 | 5.590 |
| extracted | hdll | tt_025C_1v80 | a21oi_4 | 25 | 30775 | 1231.0 | 1231 | 0 | 15.084 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 5 | 6195 | 1239.0 | 1239 | 0 | 0.857 |
| extracted | hdll | tt_025C_1v80 | buf_2 | 5 | 9945 | 1989.0 | 1989 | 0 | 1.672 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 5 | 8260 | 1652.0 | 1652 | 0 | 0.782 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 5 | 5875 | 1175.0 | 1175 | 0 | 0.789 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 5 | 8180 | 1636.0 | 1636 | 0 | 1.601 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 5 | 10570 | 2114.0 | 2114 | 0 | 3.500 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 30 | 33240 | 1108.0 | 1108 | 0 | 10.332 |
| extracted | hdll | tt_025C_1v80 | mux2i_2 | 30 | 47160 | 1572.0 | 1572 | 0 | 22.488 |
| extracted | hdll | tt_025C_1v80 | mux2i_4 | 30 | 66780 | 2226.0 | 2226 | 0 | 49.299 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 10 | 16400 | 1640.0 | 1640 | 0 | 2.254 |
| extracted | hdll | tt_025C_1v80 | nand2_2 | 10 | 12570 | 1257.0 | 1257 | 0 | 2.542 |
| extracted | hdll | tt_025C_1v80 | nand2_4 | 10 | 16290 | 1629.0 | 1629 | 0 | 4.792 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 15 | 24390 | 1626.0 | 1626 | 0 | 4.524 |
| extracted | hdll | tt_025C_1v80 | nand3_2 | 15 | 12945 | 863.0 | 863 | 0 | 4.125 |
| extracted | hdll | tt_025C_1v80 | nand3_4 | 15 | 16230 | 1082.0 | 1082 | 0 | 8.935 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 10 | 11400 | 1140.0 | 1140 | 0 | 1.696 |
| extracted | hdll | tt_025C_1v80 | nor2_2 | 10 | 16060 | 1606.0 | 1606 | 0 | 3.366 |
| extracted | hdll | tt_025C_1v80 | nor2_4 | 10 | 12370 | 1237.0 | 1237 | 0 | 4.511 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 60 | 65520 | 1092.0 | 1092 | 0 | 15.272 |
| extracted | hdll | tt_025C_1v80 | o22ai_2 | 60 | 93840 | 1564.0 | 1564 | 0 | 40.122 |
| extracted | hdll | tt_025C_1v80 | o22ai_4 | 60 | 132480 | 2208.0 | 2208 | 0 | 99.882 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 20 | 22480 | 1124.0 | 1124 | 0 | 6.120 |
| extracted | hdll | tt_025C_1v80 | xnor2_2 | 20 | 31720 | 1586.0 | 1586 | 0 | 12.045 |
| extracted | hdll | tt_025C_1v80 | xnor2_4 | 20 | 16940 | 847.0 | 847 | 0 | 14.816 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 25 | 28250 | 1130.0 | 1130 | 0 | 5.628 |
| extracted | hdll | tt_060C_1v80 | a21oi_4 | 25 | 30775 | 1231.0 | 1231 | 0 | 18.248 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 5 | 6260 | 1252.0 | 1252 | 0 | 0.532 |
| extracted | hdll | tt_060C_1v80 | buf_2 | 5 | 9955 | 1991.0 | 1991 | 0 | 1.112 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 5 | 8260 | 1652.0 | 1652 | 0 | 0.523 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 5 | 5875 | 1175.0 | 1175 | 0 | 0.651 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 5 | 8190 | 1638.0 | 1638 | 0 | 1.252 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 5 | 9810 | 1962.0 | 1962 | 0 | 2.770 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 30 | 33240 | 1108.0 | 1108 | 0 | 10.577 |
| extracted | hdll | tt_060C_1v80 | mux2i_2 | 30 | 47160 | 1572.0 | 1572 | 0 | 25.021 |
| extracted | hdll | tt_060C_1v80 | mux2i_4 | 30 | 66780 | 2226.0 | 2226 | 0 | 39.293 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 10 | 16420 | 1642.0 | 1642 | 0 | 1.425 |
| extracted | hdll | tt_060C_1v80 | nand2_2 | 10 | 12570 | 1257.0 | 1257 | 0 | 2.654 |
| extracted | hdll | tt_060C_1v80 | nand2_4 | 10 | 16290 | 1629.0 | 1629 | 0 | 5.550 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 15 | 24435 | 1629.0 | 1629 | 0 | 4.260 |
| extracted | hdll | tt_060C_1v80 | nand3_2 | 15 | 12945 | 863.0 | 863 | 0 | 3.810 |
| extracted | hdll | tt_060C_1v80 | nand3_4 | 15 | 16230 | 1082.0 | 1082 | 0 | 10.009 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 10 | 11420 | 1142.0 | 1142 | 0 | 1.118 |
| extracted | hdll | tt_060C_1v80 | nor2_2 | 10 | 16060 | 1606.0 | 1606 | 0 | 3.624 |
| extracted | hdll | tt_060C_1v80 | nor2_4 | 10 | 12370 | 1237.0 | 1237 | 0 | 4.962 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 60 | 65640 | 1094.0 | 1094 | 0 | 14.333 |
| extracted | hdll | tt_060C_1v80 | o22ai_2 | 60 | 93840 | 1564.0 | 1564 | 0 | 42.723 |
| extracted | hdll | tt_060C_1v80 | o22ai_4 | 60 | 132480 | 2208.0 | 2208 | 0 | 93.802 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 20 | 22520 | 1126.0 | 1126 | 0 | 5.917 |
| extracted | hdll | tt_060C_1v80 | xnor2_2 | 20 | 31720 | 1586.0 | 1586 | 0 | 12.344 |
| extracted | hdll | tt_060C_1v80 | xnor2_4 | 20 | 16940 | 847.0 | 847 | 0 | 16.759 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 25 | 28500 | 1140.0 | 1140 | 0 | 4.836 |
| plain | hd | tt_025C_1v80 | a21oi_2 | 25 | 40100 | 1604.0 | 1604 | 0 | 11.756 |
| plain | hd | tt_025C_1v80 | a21oi_4 | 25 | 29400 | 1176.0 | 1176 | 0 | 17.452 |
| plain | hd | tt_025C_1v80 | buf_1 | 5 | 7195 | 1439.0 | 1439 | 0 | 0.846 |
| plain | hd | tt_025C_1v80 | buf_2 | 5 | 9330 | 1866.0 | 1866 | 0 | 1.246 |
| plain | hd | tt_025C_1v80 | inv_1 | 5 | 8070 | 1614.0 | 1614 | 0 | 0.725 |
| plain | hd | tt_025C_1v80 | inv_2 | 5 | 11370 | 2274.0 | 2274 | 0 | 1.324 |
| plain | hd | tt_025C_1v80 | inv_4 | 5 | 10325 | 2065.0 | 2065 | 0 | 2.118 |
| plain | hd | tt_025C_1v80 | inv_8 | 5 | 13705 | 2741.0 | 2741 | 0 | 4.454 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 30 | 34080 | 1136.0 | 1136 | 0 | 9.966 |
| plain | hd | tt_025C_1v80 | mux2i_2 | 30 | 19140 | 638.0 | 638 | 0 | 7.832 |
| plain | hd | tt_025C_1v80 | mux2i_4 | 30 | 23970 | 799.0 | 799 | 0 | 21.844 |
| plain | hd | tt_025C_1v80 | nand2_1 | 10 | 16100 | 1610.0 | 1610 | 0 | 2.006 |
| plain | hd | tt_025C_1v80 | nand2_2 | 10 | 22660 | 2266.0 | 2266 | 0 | 4.380 |
| plain | hd | tt_025C_1v80 | nand2_4 | 10 | 31950 | 3195.0 | 3195 | 0 | 10.829 |
| plain | hd | tt_025C_1v80 | nand3_1 | 15 | 13635 | 909.0 | 909 | 0 | 2.258 |
| plain | hd | tt_025C_1v80 | nand3_2 | 15 | 17640 | 1176.0 | 1176 | 0 | 5.151 |
| plain | hd | tt_025C_1v80 | nand3_4 | 15 | 47745 | 3183.0 | 3183 | 0 | 24.259 |
| plain | hd | tt_025C_1v80 | nor2_1 | 10 | 11480 | 1148.0 | 1148 | 0 | 1.452 |
| plain | hd | tt_025C_1v80 | nor2_2 | 10 | 16140 | 1614.0 | 1614 | 0 | 3.367 |
| plain | hd | tt_025C_1v80 | nor2_4 | 10 | 11820 | 1182.0 | 1182 | 0 | 4.618 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 60 | 67560 | 1126.0 | 1126 | 0 | 14.879 |
| plain | hd | tt_025C_1v80 | o22ai_2 | 60 | 38160 | 636.0 | 636 | 0 | 15.959 |
| plain | hd | tt_025C_1v80 | o22ai_4 | 60 | 47820 | 797.0 | 797 | 0 | 39.121 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 20 | 27440 | 1372.0 | 1372 | 0 | 4.788 |
| plain | hd | tt_025C_1v80 | xnor2_2 | 20 | 32040 | 1602.0 | 1602 | 0 | 14.432 |
| plain | hd | tt_025C_1v80 | xnor2_4 | 20 | 23520 | 1176.0 | 1176 | 0 | 21.125 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 25 | 30825 | 1233.0 | 1233 | 0 | 5.479 |
| plain | hdll | tt_025C_1v80 | a21oi_2 | 25 | 17925 | 717.0 | 717 | 0 | 3.468 |
| plain | hdll | tt_025C_1v80 | a21oi_4 | 25 | 32725 | 1309.0 | 1309 | 0 | 6.293 |
| plain | hdll | tt_025C_1v80 | buf_1 | 5 | 6650 | 1330.0 | 1330 | 0 | 0.790 |
| plain | hdll | tt_025C_1v80 | buf_2 | 5 | 10695 | 2139.0 | 2139 | 0 | 1.151 |
| plain | hdll | tt_025C_1v80 | inv_1 | 5 | 8895 | 1779.0 | 1779 | 0 | 0.805 |
| plain | hdll | tt_025C_1v80 | inv_2 | 5 | 6195 | 1239.0 | 1239 | 0 | 0.578 |
| plain | hdll | tt_025C_1v80 | inv_4 | 5 | 8655 | 1731.0 | 1731 | 0 | 0.693 |
| plain | hdll | tt_025C_1v80 | inv_8 | 5 | 11150 | 2230.0 | 2230 | 0 | 0.886 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 30 | 36570 | 1219.0 | 1219 | 0 | 10.409 |
| plain | hdll | tt_025C_1v80 | mux2i_2 | 30 | 51870 | 1729.0 | 1729 | 0 | 14.269 |
| plain | hdll | tt_025C_1v80 | mux2i_4 | 30 | 72990 | 2433.0 | 2433 | 0 | 20.081 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 10 | 9560 | 956.0 | 956 | 0 | 1.196 |
| plain | hdll | tt_025C_1v80 | nand2_2 | 10 | 13310 | 1331.0 | 1331 | 0 | 1.616 |
| plain | hdll | tt_025C_1v80 | nand2_4 | 10 | 17220 | 1722.0 | 1722 | 0 | 1.893 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 15 | 10545 | 703.0 | 703 | 0 | 1.837 |
| plain | hdll | tt_025C_1v80 | nand3_2 | 15 | 19185 | 1279.0 | 1279 | 0 | 3.252 |
| plain | hdll | tt_025C_1v80 | nand3_4 | 15 | 24810 | 1654.0 | 1654 | 0 | 3.911 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 10 | 11490 | 1149.0 | 1149 | 0 | 1.519 |
| plain | hdll | tt_025C_1v80 | nor2_2 | 10 | 7190 | 719.0 | 719 | 0 | 1.059 |
| plain | hdll | tt_025C_1v80 | nor2_4 | 10 | 13150 | 1315.0 | 1315 | 0 | 1.728 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 60 | 73740 | 1229.0 | 1229 | 0 | 17.075 |
| plain | hdll | tt_025C_1v80 | o22ai_2 | 60 | 102720 | 1712.0 | 1712 | 0 | 22.300 |
| plain | hdll | tt_025C_1v80 | o22ai_4 | 60 | 145020 | 2417.0 | 2417 | 0 | 31.692 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 20 | 24540 | 1227.0 | 1227 | 0 | 6.261 |
| plain | hdll | tt_025C_1v80 | xnor2_2 | 20 | 34600 | 1730.0 | 1730 | 0 | 8.009 |
| plain | hdll | tt_025C_1v80 | xnor2_4 | 20 | 17940 | 897.0 | 897 | 0 | 4.684 |

## Probe decks

| flavour | kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | a21oi_1 | 50 | 33420 | 668.4 | 1256 | 0 | 2.864 |
| extracted | hd | tt_025C_1v80 | a21oi_2 | 50 | 36470 | 729.4 | 1255 | 0 | 5.380 |
| extracted | hd | tt_025C_1v80 | a21oi_4 | 50 | 47110 | 942.2 | 2199 | 0 | 11.854 |
| extracted | hd | tt_025C_1v80 | buf_1 | 10 | 5834 | 583.4 | 1256 | 0 | 0.310 |
| extracted | hd | tt_025C_1v80 | buf_2 | 10 | 8254 | 825.4 | 1656 | 0 | 0.733 |
| extracted | hd | tt_025C_1v80 | inv_1 | 10 | 5978 | 597.8 | 1238 | 0 | 0.231 |
| extracted | hd | tt_025C_1v80 | inv_2 | 10 | 6642 | 664.2 | 1238 | 0 | 0.372 |
| extracted | hd | tt_025C_1v80 | inv_4 | 10 | 8518 | 851.8 | 1672 | 0 | 0.789 |
| extracted | hd | tt_025C_1v80 | inv_8 | 10 | 11570 | 1157.0 | 3299 | 0 | 1.986 |
| extracted | hd | tt_025C_1v80 | mux2i_1 | 60 | 42408 | 706.8 | 1255 | 0 | 5.293 |
| extracted | hd | tt_025C_1v80 | mux2i_2 | 60 | 50328 | 838.8 | 1525 | 0 | 7.576 |
| extracted | hd | tt_025C_1v80 | mux2i_4 | 60 | 67848 | 1130.8 | 2920 | 0 | 16.326 |
| extracted | hd | tt_025C_1v80 | nand2_1 | 20 | 12196 | 609.8 | 1236 | 0 | 0.721 |
| extracted | hd | tt_025C_1v80 | nand2_2 | 20 | 14736 | 736.8 | 1234 | 0 | 1.427 |
| extracted | hd | tt_025C_1v80 | nand2_4 | 20 | 19332 | 966.6 | 2267 | 0 | 3.238 |
| extracted | hd | tt_025C_1v80 | nand3_1 | 30 | 20214 | 673.8 | 1235 | 0 | 1.708 |
| extracted | hd | tt_025C_1v80 | nand3_2 | 30 | 23742 | 791.4 | 1477 | 0 | 2.152 |
| extracted | hd | tt_025C_1v80 | nand3_4 | 30 | 32532 | 1084.4 | 2909 | 0 | 7.850 |
| extracted | hd | tt_025C_1v80 | nor2_1 | 20 | 12912 | 645.6 | 1256 | 0 | 0.740 |
| extracted | hd | tt_025C_1v80 | nor2_2 | 20 | 13744 | 687.2 | 1258 | 0 | 1.366 |
| extracted | hd | tt_025C_1v80 | nor2_4 | 20 | 17192 | 859.6 | 1819 | 0 | 3.058 |
| extracted | hd | tt_025C_1v80 | o22ai_1 | 120 | 86928 | 724.4 | 1254 | 0 | 9.817 |
| extracted | hd | tt_025C_1v80 | o22ai_2 | 120 | 108816 | 906.8 | 1815 | 0 | 21.451 |
| extracted | hd | tt_025C_1v80 | o22ai_4 | 120 | 142344 | 1186.2 | 3345 | 0 | 43.643 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 40 | 25880 | 647.0 | 1251 | 0 | 3.007 |
| extracted | hd | tt_025C_1v80 | xnor2_2 | 40 | 30384 | 759.6 | 1252 | 0 | 6.801 |
| extracted | hd | tt_025C_1v80 | xnor2_4 | 40 | 38464 | 961.6 | 2311 | 0 | 15.666 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 50 | 31960 | 639.2 | 1271 | 0 | 2.789 |
| extracted | hd | tt_060C_1v80 | a21oi_2 | 50 | 35740 | 714.8 | 1224 | 0 | 4.747 |
| extracted | hd | tt_060C_1v80 | a21oi_4 | 50 | 46310 | 926.2 | 2182 | 0 | 12.512 |
| extracted | hd | tt_060C_1v80 | buf_1 | 10 | 5878 | 587.8 | 1270 | 0 | 0.322 |
| extracted | hd | tt_060C_1v80 | buf_2 | 10 | 8358 | 835.8 | 1706 | 0 | 0.590 |
| extracted | hd | tt_060C_1v80 | inv_1 | 10 | 5934 | 593.4 | 1252 | 0 | 0.218 |
| extracted | hd | tt_060C_1v80 | inv_2 | 10 | 6702 | 670.2 | 1253 | 0 | 0.344 |
| extracted | hd | tt_060C_1v80 | inv_4 | 10 | 8628 | 862.8 | 1720 | 0 | 0.735 |
| extracted | hd | tt_060C_1v80 | inv_8 | 10 | 11772 | 1177.2 | 3393 | 0 | 1.818 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 60 | 42444 | 707.4 | 1270 | 0 | 4.966 |
| extracted | hd | tt_060C_1v80 | mux2i_2 | 60 | 49560 | 826.0 | 1520 | 0 | 10.656 |
| extracted | hd | tt_060C_1v80 | mux2i_4 | 60 | 67116 | 1118.6 | 2917 | 0 | 26.094 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 20 | 12464 | 623.2 | 1250 | 0 | 0.448 |
| extracted | hd | tt_060C_1v80 | nand2_2 | 20 | 14468 | 723.4 | 1205 | 0 | 1.473 |
| extracted | hd | tt_060C_1v80 | nand2_4 | 20 | 19024 | 951.2 | 2249 | 0 | 3.131 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 30 | 19968 | 665.6 | 1275 | 0 | 1.143 |
| extracted | hd | tt_060C_1v80 | nand3_2 | 30 | 24090 | 803.0 | 1469 | 0 | 3.587 |
| extracted | hd | tt_060C_1v80 | nand3_4 | 30 | 32838 | 1094.6 | 2895 | 0 | 8.601 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 20 | 12680 | 634.0 | 1272 | 0 | 0.718 |
| extracted | hd | tt_060C_1v80 | nor2_2 | 20 | 13472 | 673.6 | 1227 | 0 | 1.375 |
| extracted | hd | tt_060C_1v80 | nor2_4 | 20 | 16900 | 845.0 | 1805 | 0 | 3.076 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 120 | 86784 | 723.2 | 1269 | 0 | 9.444 |
| extracted | hd | tt_060C_1v80 | o22ai_2 | 120 | 107352 | 894.6 | 1811 | 0 | 21.377 |
| extracted | hd | tt_060C_1v80 | o22ai_4 | 120 | 140760 | 1173.0 | 3335 | 0 | 45.864 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 40 | 25800 | 645.0 | 1267 | 0 | 3.315 |
| extracted | hd | tt_060C_1v80 | xnor2_2 | 40 | 29792 | 744.8 | 1222 | 0 | 6.439 |
| extracted | hd | tt_060C_1v80 | xnor2_4 | 40 | 37824 | 945.6 | 2293 | 0 | 15.904 |
| extracted | hdll | tt_025C_1v80 | a21oi_1 | 50 | 35770 | 715.4 | 1264 | 0 | 2.871 |
| extracted | hdll | tt_025C_1v80 | a21oi_4 | 50 | 47290 | 945.8 | 2194 | 0 | 8.112 |
| extracted | hdll | tt_025C_1v80 | buf_1 | 10 | 5844 | 584.4 | 1267 | 0 | 0.341 |
| extracted | hdll | tt_025C_1v80 | buf_2 | 10 | 8566 | 856.6 | 1756 | 0 | 0.396 |
| extracted | hdll | tt_025C_1v80 | inv_1 | 10 | 5966 | 596.6 | 1254 | 0 | 0.219 |
| extracted | hdll | tt_025C_1v80 | inv_2 | 10 | 6556 | 655.6 | 1254 | 0 | 0.368 |
| extracted | hdll | tt_025C_1v80 | inv_4 | 10 | 8374 | 837.4 | 1626 | 0 | 0.807 |
| extracted | hdll | tt_025C_1v80 | inv_8 | 10 | 11352 | 1135.2 | 3201 | 0 | 1.860 |
| extracted | hdll | tt_025C_1v80 | mux2i_1 | 60 | 48708 | 811.8 | 1396 | 0 | 6.475 |
| extracted | hdll | tt_025C_1v80 | mux2i_2 | 60 | 50388 | 839.8 | 1540 | 0 | 11.164 |
| extracted | hdll | tt_025C_1v80 | mux2i_4 | 60 | 66696 | 1111.6 | 2867 | 0 | 19.554 |
| extracted | hdll | tt_025C_1v80 | nand2_1 | 20 | 12512 | 625.6 | 1251 | 0 | 0.634 |
| extracted | hdll | tt_025C_1v80 | nand2_2 | 20 | 14452 | 722.6 | 1250 | 0 | 1.531 |
| extracted | hdll | tt_025C_1v80 | nand2_4 | 20 | 18724 | 936.2 | 2231 | 0 | 3.370 |
| extracted | hdll | tt_025C_1v80 | nand3_1 | 30 | 19848 | 661.6 | 1250 | 0 | 1.408 |
| extracted | hdll | tt_025C_1v80 | nand3_2 | 30 | 24318 | 810.6 | 1459 | 0 | 3.409 |
| extracted | hdll | tt_025C_1v80 | nand3_4 | 30 | 33366 | 1112.2 | 2878 | 0 | 8.280 |
| extracted | hdll | tt_025C_1v80 | nor2_1 | 20 | 13400 | 670.0 | 1265 | 0 | 0.795 |
| extracted | hdll | tt_025C_1v80 | nor2_2 | 20 | 13980 | 699.0 | 1267 | 0 | 1.383 |
| extracted | hdll | tt_025C_1v80 | nor2_4 | 20 | 17368 | 868.4 | 1827 | 0 | 3.028 |
| extracted | hdll | tt_025C_1v80 | o22ai_1 | 120 | 103104 | 859.2 | 1586 | 0 | 9.830 |
| extracted | hdll | tt_025C_1v80 | o22ai_2 | 120 | 109128 | 909.4 | 1814 | 0 | 21.123 |
| extracted | hdll | tt_025C_1v80 | o22ai_4 | 120 | 147720 | 1231.0 | 3386 | 0 | 44.346 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 40 | 28712 | 717.8 | 1257 | 0 | 3.269 |
| extracted | hdll | tt_025C_1v80 | xnor2_2 | 40 | 29952 | 748.8 | 1259 | 0 | 6.634 |
| extracted | hdll | tt_025C_1v80 | xnor2_4 | 40 | 39672 | 991.8 | 2288 | 0 | 11.714 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 50 | 36010 | 720.2 | 1281 | 0 | 2.987 |
| extracted | hdll | tt_060C_1v80 | a21oi_4 | 50 | 47740 | 954.8 | 2242 | 0 | 12.230 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 10 | 5884 | 588.4 | 1284 | 0 | 0.211 |
| extracted | hdll | tt_060C_1v80 | buf_2 | 10 | 8530 | 853.0 | 1738 | 0 | 0.403 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 10 | 5982 | 598.2 | 1271 | 0 | 0.205 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 10 | 6584 | 658.4 | 1270 | 0 | 0.255 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 10 | 8096 | 809.6 | 1647 | 0 | 0.510 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 10 | 11344 | 1134.4 | 3243 | 0 | 1.267 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 60 | 49380 | 823.0 | 1441 | 0 | 6.622 |
| extracted | hdll | tt_060C_1v80 | mux2i_2 | 60 | 51024 | 850.4 | 1584 | 0 | 11.195 |
| extracted | hdll | tt_060C_1v80 | mux2i_4 | 60 | 67596 | 1126.6 | 2932 | 0 | 24.021 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 20 | 12552 | 627.6 | 1267 | 0 | 0.495 |
| extracted | hdll | tt_060C_1v80 | nand2_2 | 20 | 14516 | 725.8 | 1264 | 0 | 1.370 |
| extracted | hdll | tt_060C_1v80 | nand2_4 | 20 | 18852 | 942.6 | 2265 | 0 | 3.333 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 30 | 19956 | 665.2 | 1266 | 0 | 1.190 |
| extracted | hdll | tt_060C_1v80 | nand3_2 | 30 | 24486 | 816.2 | 1488 | 0 | 3.579 |
| extracted | hdll | tt_060C_1v80 | nand3_4 | 30 | 33714 | 1123.8 | 2938 | 0 | 6.996 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 20 | 13480 | 674.0 | 1283 | 0 | 0.520 |
| extracted | hdll | tt_060C_1v80 | nor2_2 | 20 | 14044 | 702.2 | 1279 | 0 | 1.371 |
| extracted | hdll | tt_060C_1v80 | nor2_4 | 20 | 17512 | 875.6 | 1865 | 0 | 3.162 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 120 | 104424 | 870.2 | 1630 | 0 | 9.238 |
| extracted | hdll | tt_060C_1v80 | o22ai_2 | 120 | 110640 | 922.0 | 1868 | 0 | 17.561 |
| extracted | hdll | tt_060C_1v80 | o22ai_4 | 120 | 150336 | 1252.8 | 3484 | 0 | 48.824 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 40 | 28920 | 723.0 | 1275 | 0 | 2.882 |
| extracted | hdll | tt_060C_1v80 | xnor2_2 | 40 | 30144 | 753.6 | 1272 | 0 | 6.869 |
| extracted | hdll | tt_060C_1v80 | xnor2_4 | 40 | 40040 | 1001.0 | 2338 | 0 | 16.746 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 50 | 30260 | 605.2 | 1252 | 0 | 1.527 |
| plain | hd | tt_025C_1v80 | a21oi_2 | 50 | 34070 | 681.4 | 1251 | 0 | 4.723 |
| plain | hd | tt_025C_1v80 | a21oi_4 | 50 | 42090 | 841.8 | 1745 | 0 | 11.243 |
| plain | hd | tt_025C_1v80 | buf_1 | 10 | 5464 | 546.4 | 1251 | 0 | 0.302 |
| plain | hd | tt_025C_1v80 | buf_2 | 10 | 7584 | 758.4 | 1364 | 0 | 0.554 |
| plain | hd | tt_025C_1v80 | inv_1 | 10 | 5722 | 572.2 | 1237 | 0 | 0.213 |
| plain | hd | tt_025C_1v80 | inv_2 | 10 | 6382 | 638.2 | 1238 | 0 | 0.333 |
| plain | hd | tt_025C_1v80 | inv_4 | 10 | 7854 | 785.4 | 1430 | 0 | 0.712 |
| plain | hd | tt_025C_1v80 | inv_8 | 10 | 10508 | 1050.8 | 2789 | 0 | 1.560 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 60 | 38064 | 634.4 | 1256 | 0 | 4.695 |
| plain | hd | tt_025C_1v80 | mux2i_2 | 60 | 44508 | 741.8 | 1263 | 0 | 9.405 |
| plain | hd | tt_025C_1v80 | mux2i_4 | 60 | 56988 | 949.8 | 2246 | 0 | 21.559 |
| plain | hd | tt_025C_1v80 | nand2_1 | 20 | 11960 | 598.0 | 1235 | 0 | 0.684 |
| plain | hd | tt_025C_1v80 | nand2_2 | 20 | 13700 | 685.0 | 1235 | 0 | 1.307 |
| plain | hd | tt_025C_1v80 | nand2_4 | 20 | 17964 | 898.2 | 1850 | 0 | 3.068 |
| plain | hd | tt_025C_1v80 | nand3_1 | 30 | 18438 | 614.6 | 1234 | 0 | 0.903 |
| plain | hd | tt_025C_1v80 | nand3_2 | 30 | 22020 | 734.0 | 1233 | 0 | 3.111 |
| plain | hd | tt_025C_1v80 | nand3_4 | 30 | 29094 | 969.8 | 2289 | 0 | 7.273 |
| plain | hd | tt_025C_1v80 | nor2_1 | 20 | 11660 | 583.0 | 1255 | 0 | 0.648 |
| plain | hd | tt_025C_1v80 | nor2_2 | 20 | 12912 | 645.6 | 1255 | 0 | 1.111 |
| plain | hd | tt_025C_1v80 | nor2_4 | 20 | 15476 | 773.8 | 1431 | 0 | 2.548 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 120 | 80016 | 666.8 | 1254 | 0 | 8.994 |
| plain | hd | tt_025C_1v80 | o22ai_2 | 120 | 95664 | 797.2 | 1356 | 0 | 18.577 |
| plain | hd | tt_025C_1v80 | o22ai_4 | 120 | 124440 | 1037.0 | 2652 | 0 | 42.367 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 40 | 25344 | 633.6 | 1251 | 0 | 1.956 |
| plain | hd | tt_025C_1v80 | xnor2_2 | 40 | 27608 | 690.2 | 1250 | 0 | 6.323 |
| plain | hd | tt_025C_1v80 | xnor2_4 | 40 | 34000 | 850.0 | 1762 | 0 | 14.810 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 50 | 31580 | 631.6 | 1282 | 0 | 2.509 |
| plain | hdll | tt_025C_1v80 | a21oi_2 | 50 | 33870 | 677.4 | 1281 | 0 | 2.648 |
| plain | hdll | tt_025C_1v80 | a21oi_4 | 50 | 42810 | 856.2 | 1824 | 0 | 3.046 |
| plain | hdll | tt_025C_1v80 | buf_1 | 10 | 5530 | 553.0 | 1283 | 0 | 0.285 |
| plain | hdll | tt_025C_1v80 | buf_2 | 10 | 8068 | 806.8 | 1552 | 0 | 0.422 |
| plain | hdll | tt_025C_1v80 | inv_1 | 10 | 5712 | 571.2 | 1279 | 0 | 0.198 |
| plain | hdll | tt_025C_1v80 | inv_2 | 10 | 6394 | 639.4 | 1278 | 0 | 0.220 |
| plain | hdll | tt_025C_1v80 | inv_4 | 10 | 7914 | 791.4 | 1489 | 0 | 0.269 |
| plain | hdll | tt_025C_1v80 | inv_8 | 10 | 10900 | 1090.0 | 2902 | 0 | 0.355 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 60 | 41088 | 684.8 | 1286 | 0 | 5.137 |
| plain | hdll | tt_025C_1v80 | mux2i_2 | 60 | 45276 | 754.6 | 1302 | 0 | 5.101 |
| plain | hdll | tt_025C_1v80 | mux2i_4 | 60 | 60012 | 1000.2 | 2398 | 0 | 7.390 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 20 | 11600 | 580.0 | 1276 | 0 | 0.662 |
| plain | hdll | tt_025C_1v80 | nand2_2 | 20 | 13484 | 674.2 | 1275 | 0 | 0.704 |
| plain | hdll | tt_025C_1v80 | nand2_4 | 20 | 17712 | 885.6 | 1919 | 0 | 1.019 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 30 | 17724 | 590.8 | 1260 | 0 | 1.381 |
| plain | hdll | tt_025C_1v80 | nand3_2 | 30 | 20958 | 698.6 | 1259 | 0 | 1.599 |
| plain | hdll | tt_025C_1v80 | nand3_4 | 30 | 27360 | 912.0 | 2136 | 0 | 2.015 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 20 | 12096 | 604.8 | 1285 | 0 | 0.669 |
| plain | hdll | tt_025C_1v80 | nor2_2 | 20 | 12852 | 642.6 | 1285 | 0 | 0.708 |
| plain | hdll | tt_025C_1v80 | nor2_4 | 20 | 15796 | 789.8 | 1522 | 0 | 0.942 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 120 | 87120 | 726.0 | 1285 | 0 | 8.530 |
| plain | hdll | tt_025C_1v80 | o22ai_2 | 120 | 97200 | 810.0 | 1457 | 0 | 9.597 |
| plain | hdll | tt_025C_1v80 | o22ai_4 | 120 | 131688 | 1097.4 | 2844 | 0 | 13.664 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 40 | 25336 | 633.4 | 1280 | 0 | 2.953 |
| plain | hdll | tt_025C_1v80 | xnor2_2 | 40 | 27816 | 695.4 | 1280 | 0 | 3.357 |
| plain | hdll | tt_025C_1v80 | xnor2_4 | 40 | 35368 | 884.2 | 1838 | 0 | 4.058 |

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
| extracted | hd | tt_025C_1v80 | o22ai_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | xnor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_025C_1v80 | xnor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | a21oi_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | a21oi_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | buf_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | inv_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | inv_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | inv_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | inv_8 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | mux2i_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | mux2i_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | mux2i_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | nand2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | nand2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | nand2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | nand3_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | nand3_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | nand3_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | nor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | nor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | nor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | o22ai_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | o22ai_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | o22ai_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | xnor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hd | tt_060C_1v80 | xnor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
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
| extracted | hdll | tt_025C_1v80 | o22ai_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | xnor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_025C_1v80 | xnor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | a21oi_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | buf_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | inv_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | inv_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | inv_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | inv_8 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | mux2i_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | mux2i_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | mux2i_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | nand2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | nand2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | nand2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | nand3_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | nand3_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | nand3_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | nor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | nor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | nor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | o22ai_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | o22ai_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | o22ai_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | xnor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| extracted | hdll | tt_060C_1v80 | xnor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | a21oi_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | a21oi_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | buf_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | inv_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | inv_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | inv_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | inv_8 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | mux2i_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | mux2i_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | mux2i_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | nand2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | nand2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | nand2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | nand3_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | nand3_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | nand3_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | nor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | nor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | nor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | o22ai_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | o22ai_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | o22ai_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | xnor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hd | tt_025C_1v80 | xnor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | a21oi_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | a21oi_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | a21oi_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | buf_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | buf_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | inv_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | inv_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | inv_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | inv_8 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | mux2i_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | mux2i_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | mux2i_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | nand2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | nand2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | nand2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | nand3_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | nand3_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | nand3_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | nor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | nor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | nor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | o22ai_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | o22ai_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | o22ai_4 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | xnor2_1 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | xnor2_2 | 0 | 0 | - | 0 | 0 | 0.000 |
| plain | hdll | tt_025C_1v80 | xnor2_4 | 0 | 0 | - | 0 | 0 | 0.000 |

## Chain decks

| kit | corner | cell | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | a21oi_1 | 21 | 22356 | 1064.6 | 1220 | 0 | 15.195 |
| hd | tt_025C_1v80 | a21oi_2 | 21 | 22374 | 1065.4 | 1224 | 0 | 55.219 |
| hd | tt_025C_1v80 | a21oi_4 | 21 | 22447 | 1068.9 | 1252 | 0 | 139.967 |
| hd | tt_025C_1v80 | buf_1 | 7 | 8674 | 1239.1 | 1380 | 0 | 4.573 |
| hd | tt_025C_1v80 | buf_2 | 7 | 9214 | 1316.3 | 1369 | 0 | 8.485 |
| hd | tt_025C_1v80 | inv_1 | 7 | 6430 | 918.6 | 1001 | 0 | 1.690 |
| hd | tt_025C_1v80 | inv_2 | 7 | 6482 | 926.0 | 1016 | 0 | 3.553 |
| hd | tt_025C_1v80 | inv_4 | 7 | 6487 | 926.7 | 1023 | 0 | 7.995 |
| hd | tt_025C_1v80 | inv_8 | 7 | 6504 | 929.1 | 1024 | 0 | 19.666 |
| hd | tt_025C_1v80 | mux2i_1 | 42 | 45227 | 1076.8 | 1590 | 0 | 87.092 |
| hd | tt_025C_1v80 | mux2i_2 | 42 | 45656 | 1087.0 | 1655 | 0 | 184.376 |
| hd | tt_025C_1v80 | mux2i_4 | 42 | 46735 | 1112.7 | 1791 | 0 | 379.093 |
| hd | tt_025C_1v80 | nand2_1 | 14 | 10331 | 737.9 | 888 | 0 | 6.345 |
| hd | tt_025C_1v80 | nand2_2 | 14 | 10522 | 751.6 | 943 | 0 | 14.211 |
| hd | tt_025C_1v80 | nand2_4 | 14 | 10505 | 750.4 | 940 | 0 | 27.772 |
| hd | tt_025C_1v80 | nand3_1 | 21 | 12543 | 597.3 | 728 | 0 | 9.467 |
| hd | tt_025C_1v80 | nand3_2 | 21 | 12804 | 609.7 | 777 | 0 | 28.828 |
| hd | tt_025C_1v80 | nand3_4 | 21 | 12813 | 610.1 | 779 | 0 | 86.568 |
| hd | tt_025C_1v80 | nor2_1 | 14 | 16692 | 1192.3 | 1310 | 0 | 7.026 |
| hd | tt_025C_1v80 | nor2_2 | 14 | 16790 | 1199.3 | 1320 | 0 | 20.088 |
| hd | tt_025C_1v80 | nor2_4 | 14 | 16822 | 1201.6 | 1322 | 0 | 31.899 |
| hd | tt_025C_1v80 | o22ai_1 | 42 | 47452 | 1129.8 | 1428 | 0 | 61.145 |
| hd | tt_025C_1v80 | o22ai_2 | 42 | 47742 | 1136.7 | 1439 | 0 | 167.915 |
| hd | tt_025C_1v80 | o22ai_4 | 42 | 47346 | 1127.3 | 1421 | 0 | 412.927 |
| hd | tt_025C_1v80 | xnor2_1 | 28 | 27013 | 964.8 | 1282 | 0 | 52.970 |
| hd | tt_025C_1v80 | xnor2_2 | 28 | 26894 | 960.5 | 1269 | 0 | 118.121 |
| hd | tt_025C_1v80 | xnor2_4 | 28 | 26979 | 963.5 | 1279 | 0 | 265.665 |
| hd | tt_060C_1v80 | a21oi_1 | 21 | 20694 | 985.4 | 1103 | 0 | 19.508 |
| hd | tt_060C_1v80 | a21oi_2 | 21 | 20706 | 986.0 | 1105 | 0 | 48.364 |
| hd | tt_060C_1v80 | a21oi_4 | 21 | 20771 | 989.1 | 1129 | 0 | 127.194 |
| hd | tt_060C_1v80 | buf_1 | 7 | 8100 | 1157.1 | 1309 | 0 | 4.669 |
| hd | tt_060C_1v80 | buf_2 | 7 | 8862 | 1266.0 | 1344 | 0 | 7.993 |
| hd | tt_060C_1v80 | inv_1 | 7 | 6058 | 865.4 | 944 | 0 | 2.092 |
| hd | tt_060C_1v80 | inv_2 | 7 | 6105 | 872.1 | 958 | 0 | 2.943 |
| hd | tt_060C_1v80 | inv_4 | 7 | 6119 | 874.1 | 963 | 0 | 7.852 |
| hd | tt_060C_1v80 | inv_8 | 7 | 6117 | 873.9 | 964 | 0 | 18.591 |
| hd | tt_060C_1v80 | mux2i_1 | 42 | 41409 | 985.9 | 1420 | 0 | 93.745 |
| hd | tt_060C_1v80 | mux2i_2 | 42 | 41892 | 997.4 | 1488 | 0 | 156.290 |
| hd | tt_060C_1v80 | mux2i_4 | 42 | 42838 | 1020.0 | 1622 | 0 | 355.204 |
| hd | tt_060C_1v80 | nand2_1 | 14 | 9496 | 678.3 | 816 | 0 | 5.605 |
| hd | tt_060C_1v80 | nand2_2 | 14 | 9694 | 692.4 | 863 | 0 | 13.037 |
| hd | tt_060C_1v80 | nand2_4 | 14 | 9678 | 691.3 | 860 | 0 | 34.411 |
| hd | tt_060C_1v80 | nand3_1 | 21 | 11921 | 567.7 | 663 | 0 | 11.269 |
| hd | tt_060C_1v80 | nand3_2 | 21 | 12152 | 578.7 | 707 | 0 | 20.037 |
| hd | tt_060C_1v80 | nand3_4 | 21 | 12144 | 578.3 | 709 | 0 | 80.995 |
| hd | tt_060C_1v80 | nor2_1 | 14 | 15713 | 1122.4 | 1240 | 0 | 9.076 |
| hd | tt_060C_1v80 | nor2_2 | 14 | 15805 | 1128.9 | 1250 | 0 | 20.312 |
| hd | tt_060C_1v80 | nor2_4 | 14 | 15824 | 1130.3 | 1252 | 0 | 51.905 |
| hd | tt_060C_1v80 | o22ai_1 | 42 | 43399 | 1033.3 | 1300 | 0 | 50.550 |
| hd | tt_060C_1v80 | o22ai_2 | 42 | 43576 | 1037.5 | 1298 | 0 | 143.037 |
| hd | tt_060C_1v80 | o22ai_4 | 42 | 43234 | 1029.4 | 1289 | 0 | 340.833 |
| hd | tt_060C_1v80 | xnor2_1 | 28 | 24696 | 882.0 | 1177 | 0 | 41.421 |
| hd | tt_060C_1v80 | xnor2_2 | 28 | 24587 | 878.1 | 1169 | 0 | 126.617 |
| hd | tt_060C_1v80 | xnor2_4 | 28 | 24655 | 880.5 | 1178 | 0 | 229.377 |
| hdll | tt_025C_1v80 | a21oi_1 | 21 | 24032 | 1144.4 | 1314 | 0 | 19.730 |
| hdll | tt_025C_1v80 | a21oi_4 | 21 | 24159 | 1150.4 | 1366 | 0 | 157.972 |
| hdll | tt_025C_1v80 | buf_1 | 7 | 9471 | 1353.0 | 1488 | 0 | 6.582 |
| hdll | tt_025C_1v80 | buf_2 | 7 | 9559 | 1365.6 | 1398 | 0 | 6.271 |
| hdll | tt_025C_1v80 | inv_1 | 7 | 6786 | 969.4 | 1056 | 0 | 1.272 |
| hdll | tt_025C_1v80 | inv_2 | 7 | 6849 | 978.4 | 1086 | 0 | 3.264 |
| hdll | tt_025C_1v80 | inv_4 | 7 | 6859 | 979.9 | 1089 | 0 | 6.330 |
| hdll | tt_025C_1v80 | inv_8 | 7 | 6870 | 981.4 | 1091 | 0 | 21.070 |
| hdll | tt_025C_1v80 | mux2i_1 | 42 | 48950 | 1165.5 | 1755 | 0 | 116.616 |
| hdll | tt_025C_1v80 | mux2i_2 | 42 | 49399 | 1176.2 | 1817 | 0 | 210.008 |
| hdll | tt_025C_1v80 | mux2i_4 | 42 | 50537 | 1203.3 | 1953 | 0 | 453.241 |
| hdll | tt_025C_1v80 | nand2_1 | 14 | 10906 | 779.0 | 934 | 0 | 7.434 |
| hdll | tt_025C_1v80 | nand2_2 | 14 | 11111 | 793.6 | 986 | 0 | 8.725 |
| hdll | tt_025C_1v80 | nand2_4 | 14 | 11145 | 796.1 | 986 | 0 | 20.160 |
| hdll | tt_025C_1v80 | nand3_1 | 21 | 13297 | 633.2 | 777 | 0 | 14.824 |
| hdll | tt_025C_1v80 | nand3_2 | 21 | 13551 | 645.3 | 824 | 0 | 16.194 |
| hdll | tt_025C_1v80 | nand3_4 | 21 | 13560 | 645.7 | 827 | 0 | 56.209 |
| hdll | tt_025C_1v80 | nor2_1 | 14 | 17850 | 1275.0 | 1412 | 0 | 7.247 |
| hdll | tt_025C_1v80 | nor2_2 | 14 | 17971 | 1283.6 | 1415 | 0 | 23.658 |
| hdll | tt_025C_1v80 | nor2_4 | 14 | 17949 | 1282.1 | 1415 | 0 | 64.703 |
| hdll | tt_025C_1v80 | o22ai_1 | 42 | 51271 | 1220.7 | 1554 | 0 | 48.541 |
| hdll | tt_025C_1v80 | o22ai_2 | 42 | 51304 | 1221.5 | 1535 | 0 | 199.689 |
| hdll | tt_025C_1v80 | o22ai_4 | 42 | 50971 | 1213.6 | 1528 | 0 | 354.514 |
| hdll | tt_025C_1v80 | xnor2_1 | 28 | 28877 | 1031.3 | 1395 | 0 | 49.116 |
| hdll | tt_025C_1v80 | xnor2_2 | 28 | 28811 | 1029.0 | 1387 | 0 | 126.858 |
| hdll | tt_025C_1v80 | xnor2_4 | 28 | 28885 | 1031.6 | 1388 | 0 | 270.822 |
| hdll | tt_060C_1v80 | a21oi_1 | 21 | 22629 | 1077.6 | 1214 | 0 | 21.540 |
| hdll | tt_060C_1v80 | a21oi_4 | 21 | 22726 | 1082.2 | 1260 | 0 | 113.340 |
| hdll | tt_060C_1v80 | buf_1 | 7 | 8875 | 1267.9 | 1411 | 0 | 5.009 |
| hdll | tt_060C_1v80 | buf_2 | 7 | 9276 | 1325.1 | 1380 | 0 | 9.746 |
| hdll | tt_060C_1v80 | inv_1 | 7 | 6490 | 927.1 | 1010 | 0 | 2.437 |
| hdll | tt_060C_1v80 | inv_2 | 7 | 6552 | 936.0 | 1042 | 0 | 4.647 |
| hdll | tt_060C_1v80 | inv_4 | 7 | 6559 | 937.0 | 1042 | 0 | 6.494 |
| hdll | tt_060C_1v80 | inv_8 | 7 | 6552 | 936.0 | 1041 | 0 | 15.572 |
| hdll | tt_060C_1v80 | mux2i_1 | 42 | 45704 | 1088.2 | 1610 | 0 | 64.173 |
| hdll | tt_060C_1v80 | mux2i_2 | 42 | 46148 | 1098.8 | 1670 | 0 | 199.502 |
| hdll | tt_060C_1v80 | mux2i_4 | 42 | 47251 | 1125.0 | 1799 | 0 | 272.486 |
| hdll | tt_060C_1v80 | nand2_1 | 14 | 10243 | 731.6 | 875 | 0 | 6.496 |
| hdll | tt_060C_1v80 | nand2_2 | 14 | 10436 | 745.4 | 923 | 0 | 13.160 |
| hdll | tt_060C_1v80 | nand2_4 | 14 | 10459 | 747.1 | 927 | 0 | 36.188 |
| hdll | tt_060C_1v80 | nand3_1 | 21 | 12424 | 591.6 | 722 | 0 | 10.815 |
| hdll | tt_060C_1v80 | nand3_2 | 21 | 12664 | 603.0 | 767 | 0 | 29.742 |
| hdll | tt_060C_1v80 | nand3_4 | 21 | 12672 | 603.4 | 774 | 0 | 80.762 |
| hdll | tt_060C_1v80 | nor2_1 | 14 | 17010 | 1215.0 | 1352 | 0 | 10.195 |
| hdll | tt_060C_1v80 | nor2_2 | 14 | 17113 | 1222.4 | 1357 | 0 | 21.488 |
| hdll | tt_060C_1v80 | nor2_4 | 14 | 17110 | 1222.1 | 1357 | 0 | 41.577 |
| hdll | tt_060C_1v80 | o22ai_1 | 42 | 47793 | 1137.9 | 1445 | 0 | 56.188 |
| hdll | tt_060C_1v80 | o22ai_2 | 42 | 47739 | 1136.6 | 1419 | 0 | 162.757 |
| hdll | tt_060C_1v80 | o22ai_4 | 42 | 47485 | 1130.6 | 1415 | 0 | 283.257 |
| hdll | tt_060C_1v80 | xnor2_1 | 28 | 26966 | 963.1 | 1308 | 0 | 39.956 |
| hdll | tt_060C_1v80 | xnor2_2 | 28 | 26882 | 960.1 | 1300 | 0 | 102.615 |
| hdll | tt_060C_1v80 | xnor2_4 | 28 | 26949 | 962.5 | 1306 | 0 | 211.342 |

## Ring-oscillator decks

| kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | 1 | 5251 | 5251.0 | 5251 | 0 | 0.981 |
| hd | tt_060C_1v80 | 1 | 4931 | 4931.0 | 4931 | 0 | 0.450 |
| hdll | tt_025C_1v80 | 1 | 5594 | 5594.0 | 5594 | 0 | 1.014 |
| hdll | tt_060C_1v80 | 1 | 5316 | 5316.0 | 5316 | 0 | 0.844 |

## Path decks

| kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | 1 | 1422 | 1422.0 | 1422 | 0 | 76.567 |
| hd | tt_060C_1v80 | 1 | 1346 | 1346.0 | 1346 | 0 | 80.387 |
| hdll | tt_025C_1v80 | 1 | 1441 | 1441.0 | 1441 | 0 | 70.201 |
| hdll | tt_060C_1v80 | 1 | 1384 | 1384.0 | 1384 | 0 | 88.040 |

## Path decks of the variants' design

| flavour | kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted | hd | tt_025C_1v80 | 1 | 1292 | 1292.0 | 1292 | 0 | 93.942 |
| extracted | hd | tt_060C_1v80 | 1 | 1191 | 1191.0 | 1191 | 0 | 77.545 |
| extracted | hdll | tt_025C_1v80 | 1 | 1604 | 1604.0 | 1604 | 0 | 81.387 |
| extracted | hdll | tt_060C_1v80 | 1 | 1498 | 1498.0 | 1498 | 0 | 73.326 |
| plain | hd | tt_025C_1v80 | 1 | 1337 | 1337.0 | 1337 | 0 | 97.331 |
| plain | hdll | tt_025C_1v80 | 1 | 1515 | 1515.0 | 1515 | 0 | 31.183 |

## Path decks of the boundary logic on other flavours

| flavour | kit | corner | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| plain | hd | tt_025C_1v80 | 1 | 1450 | 1450.0 | 1450 | 0 | 58.514 |
| plain | hdll | tt_025C_1v80 | 1 | 1520 | 1520.0 | 1520 | 0 | 39.946 |

## Path decks of the drive selection

| kit | corner | netlist | transients | timepoints | timepoints per transient | most in one transient | rejected | transient seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | repair1 | 1 | 1988 | 1988.0 | 1988 | 0 | 62.230 |
| hd | tt_025C_1v80 | repair2 | 1 | 1852 | 1852.0 | 1852 | 0 | 70.188 |
| hd | tt_025C_1v80 | repair3 | 1 | 1587 | 1587.0 | 1587 | 0 | 87.473 |
| hd | tt_025C_1v80 | target1round1 | 1 | 1864 | 1864.0 | 1864 | 0 | 64.328 |
| hd | tt_025C_1v80 | target1round2 | 1 | 1864 | 1864.0 | 1864 | 0 | 49.411 |
| hd | tt_025C_1v80 | target1round3 | 1 | 1864 | 1864.0 | 1864 | 0 | 81.056 |
| hd | tt_025C_1v80 | target2round1 | 1 | 1864 | 1864.0 | 1864 | 0 | 70.459 |
| hd | tt_025C_1v80 | target2round2 | 1 | 1864 | 1864.0 | 1864 | 0 | 62.294 |
| hd | tt_025C_1v80 | target2round3 | 1 | 1953 | 1953.0 | 1953 | 0 | 66.139 |
| hd | tt_025C_1v80 | target3round1 | 1 | 2207 | 2207.0 | 2207 | 0 | 96.386 |
| hd | tt_025C_1v80 | target3round2 | 1 | 2223 | 2223.0 | 2223 | 0 | 67.997 |
| hd | tt_025C_1v80 | target3round3 | 1 | 2223 | 2223.0 | 2223 | 0 | 67.997 |
| hd | tt_025C_1v80 | unsized | 1 | 2359 | 2359.0 | 2359 | 0 | 70.978 |
| hd | tt_060C_1v80 | repair1 | 1 | 1881 | 1881.0 | 1881 | 0 | 50.036 |
| hd | tt_060C_1v80 | repair2 | 1 | 1753 | 1753.0 | 1753 | 0 | 57.847 |
| hd | tt_060C_1v80 | repair3 | 1 | 1509 | 1509.0 | 1509 | 0 | 73.441 |
| hd | tt_060C_1v80 | target1round1 | 1 | 1762 | 1762.0 | 1762 | 0 | 57.858 |
| hd | tt_060C_1v80 | target1round2 | 1 | 1762 | 1762.0 | 1762 | 0 | 50.936 |
| hd | tt_060C_1v80 | target1round3 | 1 | 1762 | 1762.0 | 1762 | 0 | 59.897 |
| hd | tt_060C_1v80 | target2round1 | 1 | 1762 | 1762.0 | 1762 | 0 | 81.987 |
| hd | tt_060C_1v80 | target2round2 | 1 | 1762 | 1762.0 | 1762 | 0 | 55.135 |
| hd | tt_060C_1v80 | target2round3 | 1 | 1852 | 1852.0 | 1852 | 0 | 58.450 |
| hd | tt_060C_1v80 | target3round1 | 1 | 2098 | 2098.0 | 2098 | 0 | 103.912 |
| hd | tt_060C_1v80 | target3round2 | 1 | 2114 | 2114.0 | 2114 | 0 | 72.913 |
| hd | tt_060C_1v80 | target3round3 | 1 | 2114 | 2114.0 | 2114 | 0 | 72.913 |
| hd | tt_060C_1v80 | unsized | 1 | 2209 | 2209.0 | 2209 | 0 | 53.480 |
| hdll | tt_025C_1v80 | repair1 | 1 | 2003 | 2003.0 | 2003 | 0 | 57.672 |
| hdll | tt_025C_1v80 | repair2 | 1 | 2068 | 2068.0 | 2068 | 0 | 55.591 |
| hdll | tt_025C_1v80 | repair3 | 1 | 1936 | 1936.0 | 1936 | 0 | 78.078 |
| hdll | tt_025C_1v80 | target1round1 | 1 | 1865 | 1865.0 | 1865 | 0 | 53.771 |
| hdll | tt_025C_1v80 | target1round2 | 1 | 1865 | 1865.0 | 1865 | 0 | 53.771 |
| hdll | tt_025C_1v80 | target1round3 | 1 | 1865 | 1865.0 | 1865 | 0 | 53.771 |
| hdll | tt_025C_1v80 | target2round1 | 1 | 1865 | 1865.0 | 1865 | 0 | 78.137 |
| hdll | tt_025C_1v80 | target2round2 | 1 | 1865 | 1865.0 | 1865 | 0 | 51.619 |
| hdll | tt_025C_1v80 | target2round3 | 1 | 2064 | 2064.0 | 2064 | 0 | 51.196 |
| hdll | tt_025C_1v80 | target3round1 | 1 | 2216 | 2216.0 | 2216 | 0 | 92.618 |
| hdll | tt_025C_1v80 | target3round2 | 1 | 2216 | 2216.0 | 2216 | 0 | 92.618 |
| hdll | tt_025C_1v80 | target3round3 | 1 | 2031 | 2031.0 | 2031 | 0 | 73.925 |
| hdll | tt_025C_1v80 | unsized | 1 | 2646 | 2646.0 | 2646 | 0 | 72.600 |
| hdll | tt_060C_1v80 | repair1 | 1 | 1904 | 1904.0 | 1904 | 0 | 71.748 |
| hdll | tt_060C_1v80 | repair2 | 1 | 1969 | 1969.0 | 1969 | 0 | 51.538 |
| hdll | tt_060C_1v80 | repair3 | 1 | 1845 | 1845.0 | 1845 | 0 | 69.907 |
| hdll | tt_060C_1v80 | target1round1 | 1 | 1778 | 1778.0 | 1778 | 0 | 58.416 |
| hdll | tt_060C_1v80 | target1round2 | 1 | 1778 | 1778.0 | 1778 | 0 | 58.416 |
| hdll | tt_060C_1v80 | target1round3 | 1 | 1778 | 1778.0 | 1778 | 0 | 58.416 |
| hdll | tt_060C_1v80 | target2round1 | 1 | 1778 | 1778.0 | 1778 | 0 | 73.526 |
| hdll | tt_060C_1v80 | target2round2 | 1 | 1778 | 1778.0 | 1778 | 0 | 68.411 |
| hdll | tt_060C_1v80 | target2round3 | 1 | 1992 | 1992.0 | 1992 | 0 | 46.008 |
| hdll | tt_060C_1v80 | target3round1 | 1 | 2120 | 2120.0 | 2120 | 0 | 88.578 |
| hdll | tt_060C_1v80 | target3round2 | 1 | 2120 | 2120.0 | 2120 | 0 | 88.578 |
| hdll | tt_060C_1v80 | target3round3 | 1 | 1947 | 1947.0 | 1947 | 0 | 70.934 |
| hdll | tt_060C_1v80 | unsized | 1 | 2506 | 2506.0 | 2506 | 0 | 61.115 |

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
| Arc decks | 160 | 71544 | 47311432 | 661.3 | 3937 | 28 | 7359.932 |
| Capacitance decks | 160 | 3190 | 4266485 | 1337.5 | 3203 | 0 | 1597.602 |
| Probe decks | 160 | 6380 | 5375020 | 842.5 | 3484 | 0 | 974.951 |
| Leakage decks | 160 | 0 | 0 | - | 0 | 0 | 0.000 |
| Chain decks | 106 | 2310 | 2321716 | 1005.1 | 1953 | 0 | 8333.309 |
| Ring-oscillator decks | 4 | 4 | 21092 | 5273.0 | 5594 | 0 | 3.288 |
| Path decks | 4 | 4 | 5593 | 1398.2 | 1441 | 0 | 315.194 |
| Path decks of the variants' design | 6 | 6 | 8437 | 1406.2 | 1604 | 0 | 454.713 |
| Path decks of the boundary logic on other flavours | 2 | 2 | 2970 | 1485.0 | 1520 | 0 | 98.460 |
| Path decks of the drive selection | 52 | 52 | 101850 | 1958.7 | 2646 | 0 | 3496.697 |
| Standby decks of the boundary logic | 4 | 0 | 0 | - | 0 | 0 | 0.000 |
| all decks | 818 | 83492 | 59414595 | 711.6 | 5594 | 28 | 22634.148 |
