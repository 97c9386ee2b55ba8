* ovr_dand2_1 ports with a single device, for runs that must fail
.subckt ovr_dand2_1 A_T A_F B_T B_F Y_T Y_F VPWR VGND VPB VNB
X0 Y_T A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
