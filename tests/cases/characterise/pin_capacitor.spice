.subckt pin_capacitor A VGND VNB VPB VPWR Y
C1 A VGND 2f
BY Y VGND V=V(VPWR)-V(A)
.ends
