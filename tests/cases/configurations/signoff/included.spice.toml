[spice]
options = "reltol=1e-4 gmin=1e-18"
