* Via stack, judged as the drain pin of a minimum nfet
.SUBCKT {name} D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS {name}
