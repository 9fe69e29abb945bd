# No spec rows, with the 60 C corner locked and left out
include = ["signoff/two.limits.toml", "signoff/bare.$scope.toml"]

[vars]
scope = "full"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/extracted/hd/sutau_drives_sky130_fd_sc_hd__tt_025C_1v80.lib"]
