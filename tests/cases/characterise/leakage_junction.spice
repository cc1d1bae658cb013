.subckt leakage_junction A VGND VNB VPB VPWR Y
X0 VPWR VPWR VPWR VNB sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=1 l=0.15
R1 Y VGND 1g
.ends
