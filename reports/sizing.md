# Integer drive selection

Written by scripts/sizing.tcl (make reports) from the summaries of the drive selection, commit f1bd619 with uncommitted changes; do not edit.

We size every gate of the boundary logic from drive 1 (the staging chain too) to the drives of its kind that both kits hold, up to n_max (8 for inverters, 4 for every other kind), for the least weighted power with every output's effort arrival within its target at both characterised corners. Power is dynamic power, 0.1 x 500 MHz x VDD^2 over every net's wire, port load and input pin capacitance, plus the standby leakage of every gate in its state of the unsized netlist's least leaky input vector, with weights 1.0 and 1.0. The model is the committed full-scope one: the libraries under lib/ and their effort parameters, with the wires of the unsized netlist placed at 25 C. The sizer solves the continuous problem (BFGS on an augmented Lagrangian), rounds each size to the nearest drive in ln n, and searches the drives again from there (single changes, a gate with a gate it drives, and restarts from every single change).

Each output is sized to its target less its model error on the unsized netlist at each corner, where the model was optimistic there (the target over ngspice over effort arrival); where the model was pessimistic the target stands as it is, since the unsized staging chain drives the pad from inv_1 and the model's error there does not carry over to a sized chain. Where the sized netlist misses a target in STA or ngspice at a verified corner, the next round tightens that output by the miss, three rounds at most. repair_timing (OpenROAD) sizes the same unsized netlist to the same targets by resizing alone, on the same libraries at 25 C. Targets are 1, 2 and 3 quarters of the way from the unsized netlist's ngspice arrival to the arrival of the sizing found with every output fastest together (the least sum of each output's arrival over its unsized one), in the sizer's terms, each the latest over the corners; shared decode gates keep the outputs from their fastest alone, which the table gives beside it. Arrivals are from the input ports to each output, the latest path; a dash marks a corner the scope did not time.

## hd

| output | unsized ngspice ps | fastest alone, effort ps | fastest together ps | target 1 ps | target 2 ps | target 3 ps |
|---|---|---|---|---|---|---|
| pad_out[1] | 1044.17 | 683.3 | 683.3 | 954 | 863.7 | 773.5 |
| pad_out[0] | 1027.8 | 682.7 | 682.7 | 941.5 | 855.2 | 769 |
| pad_oe[1] | 681.291 | 407.6 | 478.4 | 630.6 | 579.9 | 529.1 |
| pad_oe[0] | 675.935 | 406.6 | 480.8 | 627.1 | 578.4 | 529.6 |
| ie | 263.813 | 106.1 | 106.2 | 224.4 | 185 | 145.6 |

| target | output | corner | target ps | sizer effort ps | sizer STA ps | sizer ngspice ps | sizer met | repair effort ps | repair STA ps | repair ngspice ps | repair met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| unsized | pad_out[1] | tt_025C_1v80 | - | 1265.49 | 1070.46 | 1044.17 | - | - | - | - | - |
| unsized | pad_out[0] | tt_025C_1v80 | - | 1254.06 | 1053.43 | 1027.8 | - | - | - | - | - |
| unsized | pad_oe[1] | tt_025C_1v80 | - | 747 | 694.88 | 681.29 | - | - | - | - | - |
| unsized | pad_oe[0] | tt_025C_1v80 | - | 746.25 | 689.07 | 675.93 | - | - | - | - | - |
| unsized | ie | tt_025C_1v80 | - | 263.54 | 261.79 | 263.81 | - | - | - | - | - |
| unsized | pad_out[1] | tt_060C_1v80 | - | 1248.32 | 1042.47 | 1018.11 | - | - | - | - | - |
| unsized | pad_out[0] | tt_060C_1v80 | - | 1236.94 | 1026.32 | 1002.62 | - | - | - | - | - |
| unsized | pad_oe[1] | tt_060C_1v80 | - | 740.19 | 680.59 | 669.61 | - | - | - | - | - |
| unsized | pad_oe[0] | tt_060C_1v80 | - | 738.94 | 675.37 | 664.72 | - | - | - | - | - |
| unsized | ie | tt_060C_1v80 | - | 253.16 | 248.81 | 251.01 | - | - | - | - | - |
| 1 | pad_out[1] | tt_025C_1v80 | 954 | 856.87 | 787.57 | 764.69 | yes | 975.81 | 856.76 | 833.33 | yes |
| 1 | pad_out[0] | tt_025C_1v80 | 941.5 | 839.59 | 811.7 | 789.8 | yes | 960.51 | 884.42 | 858.36 | yes |
| 1 | pad_oe[1] | tt_025C_1v80 | 630.6 | 575.73 | 558.19 | 546.85 | yes | 617.95 | 637.52 | 634.49 | no |
| 1 | pad_oe[0] | tt_025C_1v80 | 627.1 | 580.37 | 577.99 | 567.21 | yes | 618.07 | 639.7 | 635.38 | no |
| 1 | ie | tt_025C_1v80 | 224.4 | 159.84 | 169.92 | 170.44 | yes | 159.84 | 170.18 | 170.7 | yes |
| 1 | pad_out[1] | tt_060C_1v80 | 954 | 850.14 | 774.17 | 753.3 | yes | 965.27 | 838.77 | 817.32 | yes |
| 1 | pad_out[0] | tt_060C_1v80 | 941.5 | 833.03 | 797.69 | 777.86 | yes | 950.09 | 865.27 | 841.27 | yes |
| 1 | pad_oe[1] | tt_060C_1v80 | 630.6 | 572.49 | 548.96 | 539.89 | yes | 611.28 | 625.87 | 624.01 | yes |
| 1 | pad_oe[0] | tt_060C_1v80 | 627.1 | 576.53 | 568.33 | 559.9 | yes | 610.9 | 628.32 | 625.33 | no |
| 1 | ie | tt_060C_1v80 | 224.4 | 154.11 | 161.41 | 162.05 | yes | 154.11 | 161.66 | 162.31 | yes |
| 2 | pad_out[1] | tt_025C_1v80 | 863.7 | 856.87 | 780.81 | 759.41 | yes | 856.87 | 787.69 | 764.67 | yes |
| 2 | pad_out[0] | tt_025C_1v80 | 855.2 | 839.59 | 811.74 | 789.6 | yes | 839.59 | 811.4 | 789.43 | yes |
| 2 | pad_oe[1] | tt_025C_1v80 | 579.9 | 575.73 | 560.12 | 548.92 | yes | 565.5 | 560.05 | 548.57 | yes |
| 2 | pad_oe[0] | tt_025C_1v80 | 578.4 | 558.43 | 567.98 | 560.89 | yes | 565.63 | 564.81 | 553.58 | yes |
| 2 | ie | tt_025C_1v80 | 185 | 159.84 | 168.4 | 168.89 | yes | 106.14 | 134.15 | 134.41 | yes |
| 2 | pad_out[1] | tt_060C_1v80 | 863.7 | 850.14 | 767.44 | 748 | yes | 850.14 | 774.28 | 753.32 | yes |
| 2 | pad_out[0] | tt_060C_1v80 | 855.2 | 833.03 | 797.77 | 777.71 | yes | 833.03 | 797.43 | 777.55 | yes |
| 2 | pad_oe[1] | tt_060C_1v80 | 579.9 | 572.49 | 550.8 | 541.89 | yes | 561.39 | 550.77 | 542.23 | yes |
| 2 | pad_oe[0] | tt_060C_1v80 | 578.4 | 554.28 | 559.98 | 554.61 | yes | 561.01 | 554.9 | 546.07 | yes |
| 2 | ie | tt_060C_1v80 | 185 | 154.11 | 159.96 | 160.59 | yes | 102.5 | 127.12 | 127.48 | yes |
| 3 | pad_out[1] | tt_025C_1v80 | 773.5 | 768.25 | 751.04 | 720.32 | yes | 750.94 | 755.12 | 727.72 | yes |
| 3 | pad_out[0] | tt_025C_1v80 | 769 | 762.07 | 765.47 | 739.24 | yes | 762.07 | 747.64 | 721.14 | yes |
| 3 | pad_oe[1] | tt_025C_1v80 | 529.1 | 528.32 | 523.04 | 508.55 | yes | 532.35 | 531.83 | 522.7 | no |
| 3 | pad_oe[0] | tt_025C_1v80 | 529.6 | 511.03 | 508.6 | 503.07 | yes | 537 | 536.78 | 528.21 | no |
| 3 | ie | tt_025C_1v80 | 145.6 | 116.7 | 144.8 | 145.21 | yes | 106.14 | 137.22 | 137.44 | yes |
| 3 | pad_out[1] | tt_060C_1v80 | 773.5 | 762.89 | 738.68 | 710.04 | yes | 745.43 | 743.64 | 718.61 | yes |
| 3 | pad_out[0] | tt_060C_1v80 | 769 | 757.77 | 753.87 | 729.73 | yes | 757.77 | 736.12 | 711.95 | yes |
| 3 | pad_oe[1] | tt_060C_1v80 | 529.1 | 525.69 | 514.35 | 502.08 | yes | 527.76 | 521.15 | 513.61 | yes |
| 3 | pad_oe[0] | tt_060C_1v80 | 529.6 | 507.48 | 498.08 | 494.07 | yes | 531.8 | 525.82 | 518.79 | yes |
| 3 | ie | tt_060C_1v80 | 145.6 | 112.67 | 137.38 | 137.88 | yes | 102.5 | 130.06 | 130.36 | yes |

| target | design | rounds | dynamic uW | standby nW | least standby nW | area um2 | dynamic, area against unsized | dynamic, area against repair_timing |
|---|---|---|---|---|---|---|---|---|
| - | unsized | - | 60.1593 | 0.0412 | 0.0412 | 168.912 | +0.0%, +0.0% | - |
| 1 | effort | 3 | 64.3059 | 0.0507 | 0.046 | 178.922 | +6.9%, +5.9% | +3.4%, +4.4% |
| 1 | repair_timing | - | 62.197 | 0.0472 | 0.0424 | 171.414 | +3.4%, +1.5% | - |
| 2 | effort | 3 | 65.3644 | 0.0563 | 0.0491 | 181.424 | +8.7%, +7.4% | -0.5%, -1.4% |
| 2 | repair_timing | - | 65.6971 | 0.0509 | 0.0462 | 183.926 | +9.2%, +8.9% | - |
| 3 | effort | 2 | 74.4619 | 0.0756 | 0.0684 | 206.448 | +23.8%, +22.2% | -4.5%, -7.8% |
| 3 | repair_timing | - | 77.985 | 0.0714 | 0.0667 | 223.965 | +29.6%, +32.6% | - |

| instance | unsized | sizer 1 | repair 1 | sizer 2 | repair 2 | sizer 3 | repair 3 |
|---|---|---|---|---|---|---|---|
| _2_ | nor2_1 | nor2_2 | nor2_2 | nor2_2 | nor2_4 | nor2_4 | nor2_4 |
| _3_ | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_2 | inv_1 |
| _4_ | nand2_1 | nand2_1 | nand2_1 | nand2_1 | nand2_1 | nand2_1 | nand2_2 |
| _5_ | nand3_1 | nand3_1 | nand3_1 | nand3_1 | nand3_1 | nand3_1 | nand3_1 |
| _6_ | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_4 | inv_8 |
| _7_ | nor2_1 | nor2_2 | nor2_1 | nor2_2 | nor2_2 | nor2_4 | nor2_4 |
| pad0_data_x1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 |
| pad0_data_x2 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_2 | inv_2 |
| pad0_data_x4 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_2 | inv_2 |
| pad0_data_x8 | inv_1 | inv_4 | inv_2 | inv_4 | inv_4 | inv_8 | inv_8 |
| pad0_drive_x1 | inv_1 | inv_1 | inv_1 | inv_2 | inv_1 | inv_2 | inv_1 |
| pad0_drive_x4 | inv_1 | inv_2 | inv_2 | inv_4 | inv_2 | inv_4 | inv_2 |
| pad0_enable | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_1 |
| pad0_flipper | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 |
| pad0_gate | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_1 |
| pad0_high_mux | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 |
| pad0_low_mux | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_2 |
| pad0_pick_mux | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 |
| pad1_data_x1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 |
| pad1_data_x2 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_2 | inv_1 |
| pad1_data_x4 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_4 | inv_2 |
| pad1_data_x8 | inv_1 | inv_4 | inv_2 | inv_4 | inv_4 | inv_8 | inv_8 |
| pad1_drive_x1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 |
| pad1_drive_x4 | inv_1 | inv_2 | inv_2 | inv_2 | inv_2 | inv_2 | inv_2 |
| pad1_enable | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_1 |
| pad1_flipper | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 |
| pad1_gate | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_1 |
| pad1_high_mux | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_2 |
| pad1_low_mux | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_2 |
| pad1_pick_mux | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_2 |

## hdll

| output | unsized ngspice ps | fastest alone, effort ps | fastest together ps | target 1 ps | target 2 ps | target 3 ps |
|---|---|---|---|---|---|---|
| pad_out[1] | 1129.52 | 785.1 | 785.1 | 1043.4 | 957.3 | 871.2 |
| pad_out[0] | 1142.53 | 791.7 | 791.7 | 1054.8 | 967.1 | 879.4 |
| pad_oe[1] | 776.411 | 477.6 | 526.1 | 713.8 | 651.2 | 588.7 |
| pad_oe[0] | 782.748 | 478.9 | 496.7 | 711.2 | 639.7 | 568.2 |
| ie | 278.259 | 121.0 | 134.2 | 242.2 | 206.2 | 170.2 |

| target | output | corner | target ps | sizer effort ps | sizer STA ps | sizer ngspice ps | sizer met | repair effort ps | repair STA ps | repair ngspice ps | repair met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| unsized | pad_out[1] | tt_025C_1v80 | - | 1385.95 | 1154 | 1129.52 | - | - | - | - | - |
| unsized | pad_out[0] | tt_025C_1v80 | - | 1411.28 | 1169.29 | 1142.53 | - | - | - | - | - |
| unsized | pad_oe[1] | tt_025C_1v80 | - | 852.93 | 772.84 | 774.43 | - | - | - | - | - |
| unsized | pad_oe[0] | tt_025C_1v80 | - | 858.91 | 778.35 | 780.19 | - | - | - | - | - |
| unsized | ie | tt_025C_1v80 | - | 290.42 | 275.65 | 278.26 | - | - | - | - | - |
| unsized | pad_out[1] | tt_060C_1v80 | - | 1399.23 | 1151.45 | 1129.31 | - | - | - | - | - |
| unsized | pad_out[0] | tt_060C_1v80 | - | 1424.47 | 1166.23 | 1142.08 | - | - | - | - | - |
| unsized | pad_oe[1] | tt_060C_1v80 | - | 861.47 | 772.73 | 776.41 | - | - | - | - | - |
| unsized | pad_oe[0] | tt_060C_1v80 | - | 867.61 | 778.71 | 782.75 | - | - | - | - | - |
| unsized | ie | tt_060C_1v80 | - | 289.05 | 270.7 | 273.54 | - | - | - | - | - |
| 1 | pad_out[1] | tt_025C_1v80 | 1043.4 | 943.94 | 868.39 | 845.59 | yes | 1073.73 | 943.51 | 916.86 | yes |
| 1 | pad_out[0] | tt_025C_1v80 | 1054.8 | 952.28 | 893.23 | 870.76 | yes | 1087.86 | 956.36 | 930.7 | yes |
| 1 | pad_oe[1] | tt_025C_1v80 | 713.8 | 656.35 | 636.03 | 631.82 | yes | 723.24 | 706.5 | 708.12 | yes |
| 1 | pad_oe[0] | tt_025C_1v80 | 711.2 | 661.67 | 636.79 | 628.46 | yes | 728.56 | 698.85 | 700.78 | yes |
| 1 | ie | tt_025C_1v80 | 242.2 | 179.18 | 184.93 | 185.51 | yes | 179.18 | 185.72 | 186.37 | yes |
| 1 | pad_out[1] | tt_060C_1v80 | 1043.4 | 956.53 | 871.62 | 851.65 | yes | 1085.88 | 944.41 | 920.12 | yes |
| 1 | pad_out[0] | tt_060C_1v80 | 1054.8 | 964.71 | 895.45 | 876.01 | yes | 1099.87 | 956.45 | 933.54 | yes |
| 1 | pad_oe[1] | tt_060C_1v80 | 713.8 | 664.81 | 639.85 | 637.53 | yes | 731.53 | 708.79 | 712.67 | yes |
| 1 | pad_oe[0] | tt_060C_1v80 | 711.2 | 670.3 | 639.62 | 633.54 | yes | 737.02 | 701.39 | 705.61 | yes |
| 1 | ie | tt_060C_1v80 | 242.2 | 178.19 | 181.37 | 182.11 | yes | 178.19 | 182.16 | 182.94 | yes |
| 2 | pad_out[1] | tt_025C_1v80 | 957.3 | 943.94 | 867.83 | 845.02 | yes | 1073.73 | 959.67 | 954.14 | no |
| 2 | pad_out[0] | tt_025C_1v80 | 967.1 | 952.28 | 894.17 | 871.44 | yes | 1087.86 | 945.52 | 919.89 | yes |
| 2 | pad_oe[1] | tt_025C_1v80 | 651.2 | 607.18 | 615.26 | 605.64 | yes | 640.85 | 618.89 | 616.87 | yes |
| 2 | pad_oe[0] | tt_025C_1v80 | 639.7 | 594.58 | 633.52 | 624.84 | yes | 641.3 | 618.95 | 616.91 | yes |
| 2 | ie | tt_025C_1v80 | 206.2 | 205.42 | 210.08 | 212.24 | no | 179.18 | 189.15 | 189.83 | yes |
| 2 | pad_out[1] | tt_060C_1v80 | 957.3 | 956.53 | 871.02 | 851.01 | yes | 1085.88 | 962.05 | 959.39 | no |
| 2 | pad_out[0] | tt_060C_1v80 | 967.1 | 964.71 | 896.42 | 876.69 | yes | 1099.87 | 946.47 | 923.59 | yes |
| 2 | pad_oe[1] | tt_060C_1v80 | 651.2 | 615.38 | 618.14 | 610.7 | yes | 649.63 | 620.52 | 620.27 | yes |
| 2 | pad_oe[0] | tt_060C_1v80 | 639.7 | 602 | 636.23 | 629.71 | yes | 650.24 | 620.17 | 619.76 | yes |
| 2 | ie | tt_060C_1v80 | 206.2 | 204.44 | 206.32 | 208.7 | no | 178.19 | 185.53 | 186.35 | yes |
| 3 | pad_out[1] | tt_025C_1v80 | 871.2 | 849.37 | 824.81 | 795.61 | yes | 943.94 | 886.87 | 864.62 | no |
| 3 | pad_out[0] | tt_025C_1v80 | 879.4 | 861.25 | 847.25 | 842.92 | yes | 952.28 | 878.78 | 856.2 | yes |
| 3 | pad_oe[1] | tt_025C_1v80 | 588.7 | 531.75 | 567.58 | 553.92 | yes | 601.15 | 588.63 | 584.04 | yes |
| 3 | pad_oe[0] | tt_025C_1v80 | 568.2 | 541.09 | 575.46 | 561.98 | no | 590.76 | 577.65 | 570.93 | no |
| 3 | ie | tt_025C_1v80 | 170.2 | 134.16 | 150.83 | 151.21 | yes | 134.16 | 153.6 | 153.88 | yes |
| 3 | pad_out[1] | tt_060C_1v80 | 871.2 | 861.04 | 828.63 | 801.21 | yes | 956.53 | 889.42 | 870.15 | no |
| 3 | pad_out[0] | tt_060C_1v80 | 879.4 | 872.82 | 853.1 | 851.43 | yes | 964.71 | 882 | 862.16 | no |
| 3 | pad_oe[1] | tt_060C_1v80 | 588.7 | 537.58 | 569.67 | 556.81 | yes | 609.05 | 590.48 | 587.55 | no |
| 3 | pad_oe[0] | tt_060C_1v80 | 568.2 | 546.93 | 577.31 | 564.74 | no | 599.45 | 578.98 | 573.86 | no |
| 3 | ie | tt_060C_1v80 | 170.2 | 133.68 | 147.85 | 148.33 | yes | 133.68 | 150.57 | 150.96 | yes |

| target | design | rounds | dynamic uW | standby nW | least standby nW | area um2 | dynamic, area against unsized | dynamic, area against repair_timing |
|---|---|---|---|---|---|---|---|---|
| - | unsized | - | 62.3853 | 0.0131 | 0.0131 | 188.931 | +0.0%, +0.0% | - |
| 1 | effort | 1 | 66.9319 | 0.0162 | 0.0156 | 203.946 | +7.3%, +7.9% | +3.6%, +3.8% |
| 1 | repair_timing | - | 64.6204 | 0.0147 | 0.0142 | 196.438 | +3.6%, +4.0% | - |
| 2 | effort | 3 | 71.1129 | 0.0193 | 0.0183 | 217.709 | +14.0%, +15.2% | +8.2%, +8.8% |
| 2 | repair_timing | - | 65.7374 | 0.0155 | 0.015 | 200.192 | +5.4%, +6.0% | - |
| 3 | effort | 3 | 92.2448 | 0.0279 | 0.0279 | 289.027 | +47.9%, +53.0% | +26.5%, +28.3% |
| 3 | repair_timing | - | 72.9471 | 0.0185 | 0.0177 | 225.216 | +16.9%, +19.2% | - |

| instance | unsized | sizer 1 | repair 1 | sizer 2 | repair 2 | sizer 3 | repair 3 |
|---|---|---|---|---|---|---|---|
| _2_ | nor2_1 | nor2_2 | nor2_2 | nor2_2 | nor2_2 | nor2_4 | nor2_4 |
| _3_ | inv_1 | inv_1 | inv_1 | inv_2 | inv_1 | inv_2 | inv_2 |
| _4_ | nand2_1 | nand2_1 | nand2_1 | nand2_2 | nand2_1 | nand2_4 | nand2_1 |
| _5_ | nand3_1 | nand3_1 | nand3_1 | nand3_1 | nand3_1 | nand3_1 | nand3_1 |
| _6_ | inv_1 | inv_1 | inv_1 | inv_2 | inv_2 | inv_4 | inv_4 |
| _7_ | nor2_1 | nor2_2 | nor2_1 | nor2_4 | nor2_2 | nor2_4 | nor2_4 |
| pad0_data_x1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 |
| pad0_data_x2 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_2 | inv_1 |
| pad0_data_x4 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_4 | inv_1 |
| pad0_data_x8 | inv_1 | inv_4 | inv_2 | inv_4 | inv_2 | inv_8 | inv_4 |
| pad0_drive_x1 | inv_1 | inv_1 | inv_1 | inv_2 | inv_1 | inv_2 | inv_1 |
| pad0_drive_x4 | inv_1 | inv_2 | inv_2 | inv_4 | inv_2 | inv_4 | inv_2 |
| pad0_enable | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_2 | o22ai_2 |
| pad0_flipper | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 |
| pad0_gate | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_4 | a21oi_1 |
| pad0_high_mux | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 |
| pad0_low_mux | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 |
| pad0_pick_mux | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 |
| pad1_data_x1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 |
| pad1_data_x2 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_2 | inv_1 |
| pad1_data_x4 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_4 | inv_1 |
| pad1_data_x8 | inv_1 | inv_4 | inv_2 | inv_4 | inv_2 | inv_8 | inv_4 |
| pad1_drive_x1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_1 | inv_2 | inv_1 |
| pad1_drive_x4 | inv_1 | inv_2 | inv_2 | inv_2 | inv_2 | inv_4 | inv_2 |
| pad1_enable | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_1 | o22ai_2 | o22ai_1 |
| pad1_flipper | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 | xnor2_1 |
| pad1_gate | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_1 | a21oi_4 | a21oi_1 |
| pad1_high_mux | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 |
| pad1_low_mux | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 |
| pad1_pick_mux | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 | mux2i_1 |
