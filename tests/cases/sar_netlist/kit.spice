* two made-up cells with their pins out of the usual order

.subckt fake__dff D VNB Q CLK VPWR
+ RESET_B VGND VPB
X0 Q D VGND VNB fake_nfet
.ends

.SUBCKT fake__inv VPB Y VGND A VNB VPWR
X0 Y A VGND VNB fake_nfet
.ends
