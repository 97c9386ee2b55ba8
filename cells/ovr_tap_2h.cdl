* Double-height well and substrate tap
.SUBCKT ovr_tap_2h VPWR VGND
*.PININFO VPWR:I VGND:I
* The n-well is tied to VPWR and the substrate to VGND inside the cell.
.ENDS ovr_tap_2h
