* A capacitor value with an unknown suffix
.subckt pairs_bad_value A_T A_F VPWR VGND VPB VNB
C0 A_T VGND 1f
C1 A_F VGND 0.97q
.ends pairs_bad_value
