* Device type outside the kit
.SUBCKT cdl_unknown_device A Y VGND VNB
XMN1 Y A VGND VNB sky130_fd_pr__nokit_fet w=0.42 l=0.15
.ENDS cdl_unknown_device
