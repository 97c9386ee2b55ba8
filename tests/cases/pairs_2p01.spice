* Rail pair A 2.01 % apart, Y matched
.subckt pairs_2p01 A_T A_F Y_T Y_F VPWR VGND VPB VNB
X0 VPWR A_T Y_F VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X1 VPWR A_F Y_T VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
C0 A_T VGND 1.01005f
C1 A_F VGND 0.98995f
C2 Y_T VGND 1f
C3 Y_F VGND 1f
.ends pairs_2p01
