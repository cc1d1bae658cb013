* 1 Gohm from VPWR to VGND with the ports of inv_1, and Y driven as an inverter of A
.subckt leakage_resistor A VGND VNB VPB VPWR Y
R1 VPWR VGND 1g
BY Y VGND V=V(VPWR)-V(A)
.ends
