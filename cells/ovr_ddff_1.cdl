* Dual-rail flip-flop: each branch stores one rail at CKD rise, Q_T = CKD + CK S_T, Q_F = CKD + CK S_F
.SUBCKT ovr_ddff_1 D_T D_F CK CKD RESET_B Q_T Q_F VPWR VGND VPB VNB
*.PININFO D_T:I D_F:I CK:I CKD:I RESET_B:I Q_T:O Q_F:O VPWR:I VGND:I VPB:I VNB:I
*.SYMMETRY D_T:D_F CK:CK CKD:CKD RESET_B:RESET_B Q_T:Q_F reset:reset_image
* Each branch inverts RESET_B, and only the true branch uses the result (reset): the false
* branch's inverter (reset_image) is there so that the branches stay images of each other.
* Each storage gate (G, H) has a series and a parallel device of each kind: in the true
* branch reset cuts the pfet chain and pulls the node low, in the false branch RESET_B cuts
* the nfet chain and pulls it high, and the devices that reset does not use are tied on or
* off, so either stored value leaves one off nfet and one off pfet on each storage node.
*.ASYMMETRIC MPGS MPGP MNGS MNGP MPHS MPHP MNHS MNHP
* The master's input nfets are widened and its feedback pfets narrowed, so that a first
* rail arriving half an evaluation window after CK rise is still stored at ss.

* True branch: master latch m_t, mb_t open while CKD is low, slave s_t, y_t open while CKD is high
* Clock and reset inverters
XMPK_t ckdb_t CKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNK_t ckdb_t CKD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPR_t reset RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNR_t reset RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

XMPMA_t pm_t D_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPMB_t m_t CKD pm_t VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNMB_t m_t ckdb_t nm_t VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMNMA_t nm_t D_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMPGS_t pg_t reset VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPGI_t mb_t m_t pg_t VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPGP_t mb_t VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNGI_t mb_t m_t ng_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNGS_t ng_t VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNGP_t mb_t reset VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPFA_t pf_t mb_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPFB_t m_t ckdb_t pf_t VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNFB_t m_t CKD nf_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNFA_t nf_t mb_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

XMPSA_t ps_t mb_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPSB_t s_t ckdb_t ps_t VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNSB_t s_t CKD ns_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNSA_t ns_t mb_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPHS_t ph_t reset VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPHI_t y_t s_t ph_t VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPHP_t y_t VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNHI_t y_t s_t nh_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHS_t nh_t VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHP_t y_t reset VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPEA_t pe_t y_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPEB_t s_t CKD pe_t VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNEB_t s_t ckdb_t ne_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNEA_t ne_t y_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

XMPYA_t h_t CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPYB_t h_t y_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNYA_t h_t CK sh_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNYB_t sh_t y_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPQA_t Q_T ckdb_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPQB_t Q_T h_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNQA_t Q_T ckdb_t sq_t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNQB_t sq_t h_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* False branch: the point image, storing D_F
* Clock and reset inverters
XMPK_f ckdb_f CKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNK_f ckdb_f CKD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPR_f reset_image RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNR_f reset_image RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

XMPMA_f pm_f D_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPMB_f m_f CKD pm_f VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNMB_f m_f ckdb_f nm_f VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMNMA_f nm_f D_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMPGS_f pg_f VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPGI_f mb_f m_f pg_f VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPGP_f mb_f RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNGI_f mb_f m_f ng_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNGS_f ng_f RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNGP_f mb_f VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPFA_f pf_f mb_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPFB_f m_f ckdb_f pf_f VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNFB_f m_f CKD nf_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNFA_f nf_f mb_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

XMPSA_f ps_f mb_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPSB_f s_f ckdb_f ps_f VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNSB_f s_f CKD ns_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNSA_f ns_f mb_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPHS_f ph_f VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPHI_f y_f s_f ph_f VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPHP_f y_f RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNHI_f y_f s_f nh_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHS_f nh_f RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHP_f y_f VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPEA_f pe_f y_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPEB_f s_f CKD pe_f VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNEB_f s_f ckdb_f ne_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNEA_f ne_f y_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

XMPYA_f h_f CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPYB_f h_f y_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNYA_f h_f CK sh_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNYB_f sh_f y_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPQA_f Q_F ckdb_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPQB_f Q_F h_f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMNQA_f Q_F ckdb_f sq_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNQB_f sq_f h_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ENDS ovr_ddff_1
