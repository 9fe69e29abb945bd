* nand2_1 plain netlist, hd tt_025C_1v80, every arc and side state
.include ../../../../netlists/nand2_1.spice
.temp 25

* SUPPLIES
vdd vpwr 0 1.8
vss vgnd 0 0

xcell a b vgnd vgnd vpwr vpwr y nand2_1
va a 0 0
vb b 0 1.8
.control
op
print v(y)
.endc
.end
