* Two devices with one name
.SUBCKT cdl_duplicate_device A Y VPWR VGND VPB VNB
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS cdl_duplicate_device
