* Rail pair A 1.99 % apart, Y matched
.subckt pairs_1p99 A_T A_F Y_T Y_F VPWR VGND VPB VNB
X0 VPWR A_T Y_F VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X1 VPWR A_F Y_T VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
C0 A_T VGND 1.00995f
C1 A_F VGND 0.99005f
C2 Y_T VGND 1f
C3 Y_F VGND 1f
.ends pairs_1p99
