.subckt pin_capacitance_crowbar A VGND VNB VPB VPWR Y
Ca A VGND 1f
S3 A held VPWR A below
Cb held VGND 2f
S1 VPWR Y VPWR A halfway
S2 Y VGND A VGND halfway
C2 Y VGND 1f
S4 VPWR middle A VGND band
S5 middle VGND VPWR A band
.model halfway sw vt=0.9 vh=0 ron=1k roff=1e12
.model below sw vt=0.9 vh=0 ron=100 roff=1e12
.model band sw vt=0.3 vh=0 ron=50k roff=1e12
.ends
