.subckt leakage_input_supply A VGND VNB VPB VPWR Y
R1 A VPWR 1g
R2 Y VGND 1g
X0 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
