* Small CDL cases for the plain netlist converter

.SUBCKT case_inv A VGND VNB VPB VPWR
+ Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP1 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0
+ l=0.18 mult=1 sa=0.3 sb=0.31 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS case_inv

.SUBCKT case_no_width A VGND VNB Y
MMN1 Y A VGND VNB nfet_01v8 m=1 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS case_no_width

.SUBCKT case_diode DIODE VNB
dI7 VNB DIODE ndiode m=1 area=0.4347 pj=2.64
.ENDS case_diode

.SUBCKT case_short A VGND Y
MMN1 Y A VGND nfet_01v8
.ENDS case_short
