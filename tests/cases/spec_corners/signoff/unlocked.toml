# Spec rows and no limits file
[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/extracted/hd/sutau_sky130_fd_sc_hd__tt_025C_1v80.lib"]

[[spec]]
name = "path_error"
figure = "paths.path_error_pct"
max = 10
