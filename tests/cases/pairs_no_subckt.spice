* Capacitors with no subcircuit around them
C0 A_T VGND 1f
C1 A_F VGND 1f
