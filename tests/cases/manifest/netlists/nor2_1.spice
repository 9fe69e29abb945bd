* nor2_1 stand-in
.subckt nor2_1 a b vgnd vnb vpb vpwr y
r1 vpwr y 10k
r2 y vgnd 20k
.ends
