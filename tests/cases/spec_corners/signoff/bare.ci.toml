[library]
cells = ["sky130_fd_sc_hd__nand2_2"]
netlist = "build/netlists/extracted/hd/{cell}.spice"

[[spec]]
name = "path_error"
figure = "paths.path_error_pct"
max = 10
