* lutra_gap between two mirror images of itself
.subckt lutra_gap_array VB VCC VEE
XLEFT VB VCC VEE lutra_gap
XMIDDLE VB VCC VEE lutra_gap
XRIGHT VB VCC VEE lutra_gap
.ends lutra_gap_array
