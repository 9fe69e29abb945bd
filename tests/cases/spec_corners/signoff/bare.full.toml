[library]
cells = ["sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__a21oi_4"]
netlist = "build/netlists/extracted/hd/{cell}.spice"
