# Spec rows with every locked corner named
include = "signoff/two.limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/extracted/hd/sutau_sky130_fd_sc_hd__tt_025C_1v80.lib"]

[[corner]]
name = "tt_060C_1v80"
lib = ["build/lib/extracted/hd/sutau_sky130_fd_sc_hd__tt_060C_1v80.lib"]

[library]
cells = ["sky130_fd_sc_hd__inv_1"]
netlist = "build/netlists/extracted/hd/{cell}.spice"

[[spec]]
name = "path_error"
figure = "paths.path_error_pct"
max = 10
