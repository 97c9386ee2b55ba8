* Clocked two-branch stage whose clock is its own image and reaches both halves
.SUBCKT synth_clocked D CK Y_T Y_F VPWR VGND VPB VNB
*.SYMMETRY D:D CK:CK Y_T:Y_F
* As in the converter, the input inverters differ in their gates only
*.ASYMMETRIC MPI MNI
XMPI_t d_t d_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNI_t d_t d_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPH_t h_t CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPD_t h_t d_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNH_t h_t CK sh_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMND_t sh_t d_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPY_t Y_T h_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNY_t Y_T h_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI_f d_f D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNI_f d_f D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPH_f h_f CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPD_f h_f d_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNH_f h_f CK sh_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMND_f sh_f d_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPY_f Y_F h_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNY_f Y_F h_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS synth_clocked
