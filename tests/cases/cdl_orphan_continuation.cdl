* Continuation with nothing before it
+ w=0.42 l=0.15
.SUBCKT cdl_orphan_continuation A Y VGND VNB
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS cdl_orphan_continuation
