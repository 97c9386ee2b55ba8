* Single-rail to dual-rail converter: D is latched while CK is low, Y_T = CKD + CK S, Y_F = CKD + CK S'
.SUBCKT ovr_conv_1 D CK CKD Y_T Y_F VPWR VGND VPB VNB
*.PININFO D:I CK:I CKD:I Y_T:O Y_F:O VPWR:I VGND:I VPB:I VNB:I
*.SYMMETRY D:D CK:CK CKD:CKD Y_T:Y_F
* The input inverters are images of each other but for their gates: the false branch's takes D
* and the true branch's takes d_f, so that either value of D leaves one off pfet and one off nfet
*.ASYMMETRIC MPI MNI

* True branch: d_t = D, latched into s_t while CK is low
XMPI_t d_t d_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNI_t d_t d_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC_t ckb_t CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNC_t ckb_t CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPK_t ckdb_t CKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNK_t ckdb_t CKD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPGA_t g_t d_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPGB_t g_t ckb_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNGA_t g_t d_t sg_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNGB_t sg_t ckb_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPLA_t s_t g_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPLB_t s_t s_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNLA_t s_t g_t sl_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNLB_t sl_t s_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPHA_t h_t CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPHB_t h_t s_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNHA_t h_t CK sh_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHB_t sh_t s_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPYA_t Y_T ckdb_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPYB_t Y_T h_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNYA_t Y_T ckdb_t sy_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNYB_t sy_t h_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* False branch: d_f = not D, latched into s_f while CK is low
XMPI_f d_f D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNI_f d_f D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC_f ckb_f CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNC_f ckb_f CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPK_f ckdb_f CKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNK_f ckdb_f CKD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPGA_f g_f d_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPGB_f g_f ckb_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNGA_f g_f d_f sg_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNGB_f sg_f ckb_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPLA_f s_f g_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPLB_f s_f s_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNLA_f s_f g_f sl_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNLB_f sl_f s_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPHA_f h_f CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPHB_f h_f s_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNHA_f h_f CK sh_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHB_f sh_f s_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPYA_f Y_F ckdb_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPYB_f Y_F h_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNYA_f Y_F ckdb_f sy_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNYB_f sy_f h_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ENDS ovr_conv_1
