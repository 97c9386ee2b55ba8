* Internal net n1_t has no n1_f
.subckt pairs_missing_counterpart A_T A_F Y_T Y_F VPWR VGND VPB VNB
X0 n1_t A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y_F A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A_T VGND 1f
C1 A_F VGND 1f
C2 n1_t VGND 1f
C3 Y_T VGND 1f
C4 Y_F VGND 1f
.ends pairs_missing_counterpart
