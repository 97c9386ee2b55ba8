* Dual-rail XOR2
.SUBCKT ovr_dxor2_1 A_T A_F B_T B_F Y_T Y_F VPWR VGND VPB VNB
*.PININFO A_T:I A_F:I B_T:I B_F:I Y_T:O Y_F:O VPWR:I VGND:I VPB:I VNB:I

* True branch: Y_T = NAND2(NAND2(B_F, A_T), NAND2(B_T, A_F))
XMP1A_t n1_t B_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP1B_t n1_t A_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN1A_t n1_t B_F s1_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1B_t s1_t A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2A_t n2_t B_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2B_t n2_t A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN2A_t n2_t B_T s2_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2B_t s2_t A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3A_t Y_T n1_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3B_t Y_T n2_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN3A_t Y_T n1_t s3_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3B_t s3_t n2_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* False branch: Y_F = NAND2(NAND2(A_T, B_T), NAND2(A_F, B_F))
XMP1A_f n1_f A_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP1B_f n1_f B_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN1A_f n1_f A_T s1_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1B_f s1_f B_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2A_f n2_f A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2B_f n2_f B_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN2A_f n2_f A_F s2_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2B_f s2_f B_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3A_f Y_F n1_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3B_f Y_F n2_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN3A_f Y_F n1_f s3_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3B_f s3_f n2_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS ovr_dxor2_1
