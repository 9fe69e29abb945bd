.SUBCKT case_open A Y
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
