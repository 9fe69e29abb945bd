* o22ai_1 plain netlist, hdll tt_025C_1v80, pin capacitance
.temp 25
vdd vpwr 0 1.8
c1 vpwr 0 1f
.control
op
.endc
.end
