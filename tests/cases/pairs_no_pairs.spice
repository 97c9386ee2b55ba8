* Single-rail nets only
.subckt pairs_no_pairs D Q VPWR VGND VPB VNB
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 D VGND 1f
C1 Q VGND 1f
.ends pairs_no_pairs
