* inv_1 extracted netlist, hdll tt_060C_1v80, standby leakage
.temp 60
vdd vpwr 0 1.8
r1 vpwr 0 1g
.control
op
.endc
.end
