* Device before any subcircuit
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.SUBCKT cdl_device_outside A Y VGND VNB
.ENDS cdl_device_outside
