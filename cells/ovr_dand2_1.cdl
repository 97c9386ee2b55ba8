* Dual-rail AND2 with every input pair swapped between the branches
.SUBCKT ovr_dand2_1 A_T A_F B_T B_F Y_T Y_F VPWR VGND VPB VNB
*.PININFO A_T:I A_F:I B_T:I B_F:I Y_T:O Y_F:O VPWR:I VGND:I VPB:I VNB:I
*.SYMMETRY A_T:A_F B_T:B_F Y_T:Y_F

* True branch: Y_T = A_T B_T; the stages (A_T, B_F) and (A_F, B_T) are disabled by a VGND tie
XMP1A_t n1_t A_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP1B_t n1_t B_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP1C_t n1_t VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN1A_t n1_t A_T s1a_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1B_t s1a_t B_T s1b_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1C_t s1b_t VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2A_t n2_t A_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2B_t n2_t B_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2C_t n2_t VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN2A_t n2_t A_T s2a_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2B_t s2a_t B_F s2b_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2C_t s2b_t VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3A_t n3_t A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3B_t n3_t B_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3C_t n3_t VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN3A_t n3_t A_F s3a_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3B_t s3a_t B_T s3b_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3C_t s3b_t VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4A_t Y_T n1_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4B_t Y_T n2_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4C_t Y_T n3_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN4A_t Y_T n1_t s4a_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4B_t s4a_t n2_t s4b_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4C_t s4b_t n3_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* False branch: Y_F = A_F B_F + A_F B_T + A_T B_F, the image of the true branch with every stage tied to VPWR
XMP1A_f n1_f A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP1B_f n1_f B_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP1C_f n1_f VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN1A_f n1_f A_F s1a_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1B_f s1a_f B_F s1b_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1C_f s1b_f VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2A_f n2_f A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2B_f n2_f B_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2C_f n2_f VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN2A_f n2_f A_F s2a_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2B_f s2a_f B_T s2b_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2C_f s2b_f VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3A_f n3_f A_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3B_f n3_f B_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3C_f n3_f VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN3A_f n3_f A_T s3a_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3B_f s3a_f B_F s3b_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3C_f s3b_f VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4A_f Y_F n1_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4B_f Y_F n2_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4C_f Y_F n3_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN4A_f Y_F n1_f s4a_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4B_f s4a_f n2_f s4b_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4C_f s4b_f n3_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ENDS ovr_dand2_1
