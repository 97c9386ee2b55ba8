* Device line with three nets
.SUBCKT cdl_three_nets A Y VGND VNB
XMN1 Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS cdl_three_nets
