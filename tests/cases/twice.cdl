.SUBCKT case_inv A Y
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS case_inv
.SUBCKT case_inv A Y
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS case_inv
