* Substrate or well tap, judged as the only body tie of a minimum FET
.SUBCKT {name} D G S B
XM1 D G S B {model} w=0.42 l=0.15
.ENDS {name}
