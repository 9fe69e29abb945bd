# A corner's library before its name
include = "signoff/two.limits.toml"

[[corner]]
lib = ["build/lib/extracted/hd/sutau_sky130_fd_sc_hd__tt_025C_1v80.lib"]
name = "tt_025C_1v80"

[[spec]]
name = "path_error"
figure = "paths.path_error_pct"
max = 10
