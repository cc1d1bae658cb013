.subckt leakage_resistor_device A VGND VNB VPB VPWR Y
R1 VPWR VGND 1g
R2 Y VGND 1g
X0 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
