* nand2_1 stand-in
.subckt nand2_1 a b vgnd vnb vpb vpwr y
r1 vpwr y 20k
r2 y vgnd 10k
.ends
