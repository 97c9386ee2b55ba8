* Port pair A 6 % apart, written first; internal pair n1 3 % apart
* The capacitor between A_T and A_F counts on both rails.
.subckt pairs_port_worst A_T A_F Y_T Y_F VPWR VGND VPB VNB
X0 n1_t A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1_f A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y_T n1_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X3 Y_F n1_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
C0 A_T VGND 530a
C1 A_F VNB 0.00047p
C2 A_T A_F 0.5f
C3 n1_t VGND 1.015e-15
C4 n1_f VPB 0.985f
C5 Y_T VGND 0.7f
C6 Y_F VGND 0.0007p
.ends pairs_port_worst
