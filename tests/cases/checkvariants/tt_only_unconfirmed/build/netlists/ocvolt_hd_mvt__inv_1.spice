* made-up mvt netlist of inv_1 whose PMOS source is on VGND, so Y never reaches VPWR with A low

.subckt ocvolt_hd_mvt__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VGND VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
