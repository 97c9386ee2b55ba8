* Internal pair n1 6 % apart, written first; port pair A 3 % apart
* The capacitor between n1_t and n1_f counts on both rails.
.subckt pairs_internal_worst A_T A_F Y_T Y_F VPWR VGND VPB VNB
X0 n1_t A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1_f A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y_T n1_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X3 Y_F n1_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
C0 n1_t VGND 530a
C1 n1_f VGND
+ 0.47f
C2 n1_t n1_f 5e-16
C3 A_T VPB 0.000000001015u
C4 A_F VGND 0.000000000000000985
C5 Y_T VGND 0.7f
C6 Y_F VGND 700a
.ends pairs_internal_worst
