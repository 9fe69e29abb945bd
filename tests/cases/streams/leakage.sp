* nand3_1 extracted netlist, hd tt_025c_1v80, standby leakage, vector 6 alone
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
rp vpwr y 1e13
rn y vgnd 1e13
.control
reset
option gmin=1e-18
op
let lp6a = -i(vpwr)
let lb6a = -i(vpb)
let lg6a = i(vgnd)
let ln6a = i(vnb)
let lo6a = v(y)
print lp6a lb6a lg6a ln6a lo6a
.endc
.end
