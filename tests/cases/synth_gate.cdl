* Two-branch gate whose NAND stage has a tie input that differs between the branches
.SUBCKT synth_gate A_T A_F Y_T Y_F VPWR VGND VPB VNB
*.SYMMETRY A_T:A_F Y_T:Y_F
XMPA_t n_t A_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPC_t n_t VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNA_t n_t A_T s_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC_t s_t VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPY_t Y_T n_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNY_t Y_T n_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA_f n_f A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPC_f n_f VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNA_f n_f A_F s_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC_f s_f VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPY_f Y_F n_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNY_f Y_F n_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS synth_gate
