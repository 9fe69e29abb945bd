[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/extracted/hd/sutau_sky130_fd_sc_hd__tt_025C_1v80.lib"]

[library]
cells = ["sky130_fd_sc_hd__inv_1"]
netlist = "build/netlists/extracted/hd/{cell}.spice"

[spice]
options = "reltol=1e-4 gmin=1e-1B"
