* Fingered FET
* Magic extracts each finger as a device of its own, so the fingers are m.
.SUBCKT {name} D G S B
XM1 D G S B {model} w={w} l={l} m={nf}
.ENDS {name}
