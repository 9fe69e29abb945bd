* Path from b1 v to y v
.include "models.sp"
.include "b1.subckt"
.tran 1e-13 7.5e-10

.print tran v(b1) v(gate/B1) v(gate/Y) v(gate_out/A) v(gate_out/Y) v(y)

**************
* Input source
**************

v1 b1 0 pwl(
+0.000e+00 1.800e+00
+1.667e-10 0.000e+00
+7.500e-10 0.000e+00
+)

*****************
* Stage instances
*****************

xstage1 b1 gate/B1 stage1
xstage2 gate/B1 gate/Y gate_out/A stage2
xstage3 gate_out/A gate_out/Y y stage3

***************
* Stage subckts
***************

.subckt stage1 b1 gate/B1
* Net b1
R1 b1 gate/B1 1.000e-03
C1 b1 0 1.000e-16
.ends

.subckt stage2 gate/B1 gate/Y gate_out/A
* Gate gate B1 -> Y
xgate gate/A1 gate/A2 gate/B1 gate/VGND gate/VNB gate/VPB gate/VPWR gate/Y sky130_fd_sc_hd__a21oi_1
v1 gate/A1 0 0.000
v2 gate/A2 0 0.000
v3 gate/VGND 0 0.000
v4 gate/VNB 0 0.000
v5 gate/VPB 0 1.800
v6 gate/VPWR 0 1.800

* Load pins
* Net n1
R1 gate/Y gate_out/A 1.000e-03
C1 gate/Y 0 2.000e-16
.ends

.subckt stage3 gate_out/A gate_out/Y y
* Gate gate_out A -> Y
xgate_out gate_out/A gate_out/VGND gate_out/VNB gate_out/VPB gate_out/VPWR gate_out/Y sky130_fd_sc_hd__inv_1
v1 gate_out/VGND 0 0.000
v2 gate_out/VNB 0 0.000
v3 gate_out/VPB 0 1.800
v4 gate_out/VPWR 0 1.800

* Load pins
* Net y
R1 gate_out/Y y 1.000e-03
C1 y 0 2.000e-16
.ends

.end
