* lutra_ef1 between two mirror images of itself
.subckt lutra_ef1_array A1 A1_N Y0 Y0_N VB VCC VEE
XLEFT A A_N Y0 Y0_N VB VCC VEE lutra_ef1
XMIDDLE A A_N Y1 Y1_N VB VCC VEE lutra_ef1
XRIGHT A1 A1_N Y1 Y1_N VB VCC VEE lutra_ef1
.ends lutra_ef1_array
