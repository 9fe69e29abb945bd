# Spec rows with the 60 C corner locked and left out
include = "signoff/two.limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/extracted/hd/sutau_drives_sky130_fd_sc_hd__tt_025C_1v80.lib"]

[library]
cells = ["sky130_fd_sc_hd__nand2_2"]
netlist = "build/netlists/extracted/hd/{cell}.spice"

[[bench]]
name = "paths"
command = "tclsh scripts/paths.tcl bench hd build"

[[spec]]
name = "path_error"
figure = "paths.path_error_pct"
max = 10
