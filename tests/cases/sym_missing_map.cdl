* Net map left out
.SUBCKT sym_missing_map A_T A_F Y_T Y_F VPWR VGND VPB VNB
*.PININFO A_T:I A_F:I Y_T:O Y_F:O
XMP1_t Y_T A_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN1_t Y_T A_T s1_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2_t s1_t VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1_f Y_F A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN1_f Y_F A_F s1_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2_f s1_f VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS sym_missing_map
