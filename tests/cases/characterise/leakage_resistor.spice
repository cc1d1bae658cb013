.subckt leakage_resistor A VGND VNB VPB VPWR Y
R1 VPWR VGND 1g
R2 Y VGND 1g
.ends
