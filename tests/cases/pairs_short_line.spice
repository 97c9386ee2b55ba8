* A capacitor line with one node and no second one
.subckt pairs_short_line A_T A_F VPWR VGND VPB VNB
C0 A_T VGND 1f
C1 A_F 0.97f
.ends pairs_short_line
