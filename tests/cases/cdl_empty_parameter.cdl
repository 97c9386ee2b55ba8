* Parameter without a value
.SUBCKT cdl_empty_parameter A Y VGND VNB
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w= l=0.15
.ENDS cdl_empty_parameter
