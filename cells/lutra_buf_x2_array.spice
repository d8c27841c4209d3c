* lutra_buf_x2 between two mirror images of itself
.subckt lutra_buf_x2_array A1 A1_N Y0 Y0_N VB VCC VEE
XLEFT A A_N Y0 Y0_N VB VCC VEE lutra_buf_x2
XMIDDLE A A_N Y1 Y1_N VB VCC VEE lutra_buf_x2
XRIGHT A1 A1_N Y1 Y1_N VB VCC VEE lutra_buf_x2
.ends lutra_buf_x2_array
