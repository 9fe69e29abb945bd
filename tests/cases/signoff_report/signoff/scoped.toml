include = ["signoff/small.limits.toml", "signoff/scoped.$scope.toml"]

[vars]
scope = "full"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/plain/hd/sutau_plain_sky130_fd_sc_hd__tt_025C_1v80.lib"]
