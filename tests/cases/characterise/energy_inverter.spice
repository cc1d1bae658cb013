.subckt energy_inverter A VGND VNB VPB VPWR Y
S1 VPWR Y VPWR A halfway
S2 Y VGND A VGND halfway
C2 Y VGND 1f
R1 Y inner 1k
C1 inner VPWR 3f
.model halfway sw vt=0.9 vh=0 ron=10k roff=1e12
.ends
