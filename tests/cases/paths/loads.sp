* Path from c ^ to y ^
.include "models.sp"
.include "loads.subckt"
.tran 1e-13 1.55e-09

**************
* Input source
**************

v1 c 0 pwl(
+0.000e+00 0.000e+00
+1.667e-10 1.800e+00
+1.546e-09 1.800e+00
+)

*****************
* Stage instances
*****************

xstage1 c g/C stage1
xstage2 g/C g/Y f0/B stage2
xstage3 f0/B f0/Y y stage3

***************
* Stage subckts
***************

.subckt stage1 c g/C
* Net c
R1 c g/C 1.000e-04
.ends

.subckt stage2 g/C g/Y f0/B
* Gate g C -> Y
xg g/A g/B g/C g/VGND g/VNB g/VPB g/VPWR g/Y sky130_fd_sc_hd__nand3_1
v1 g/A 0 1.800
v2 g/B 0 1.800
v3 g/VGND 0 0.000
v4 g/VNB 0 0.000
v5 g/VPB 0 1.800
v6 g/VPWR 0 1.800

* Load pins
xf1 f1/A f1/B f1/VGND f1/VNB f1/VPB f1/VPWR f1/Y sky130_fd_sc_hd__twostate_1
v7 f1/A 0 0.000
v8 f1/VGND 0 0.000
v9 f1/VNB 0 0.000
v10 f1/VPB 0 1.800
v11 f1/VPWR 0 1.800

* Net n
R1 g/Y f0/B 1.000e-04
R2 g/Y f1/B 1.000e-04
C1 g/Y 0 1.000e-16
.ends

.subckt stage3 f0/B f0/Y y
* Gate f0 B -> Y
xf0 f0/A f0/B f0/VGND f0/VNB f0/VPB f0/VPWR f0/Y sky130_fd_sc_hd__xnor2_1
v1 f0/A 0 0.000
v2 f0/VGND 0 0.000
v3 f0/VNB 0 0.000
v4 f0/VPB 0 1.800
v5 f0/VPWR 0 1.800

* Load pins
* Net y
R1 f0/Y y 1.000e-04
.ends

.end
