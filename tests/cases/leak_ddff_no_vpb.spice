* ovr_ddff_1 ports without VPB, which the leakage bench must refuse
.subckt ovr_ddff_1 D_T D_F CK CKD RESET_B Q_T Q_F VPWR VGND VNB
X0 ckdb_t CKD VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X1 ckdb_t CKD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
