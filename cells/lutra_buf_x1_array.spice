* lutra_buf_x1 between two mirror images of itself
.subckt lutra_buf_x1_array A1 A1_N Y0 Y0_N VB VCC VEE
XLEFT A A_N Y0 Y0_N VB VCC VEE lutra_buf_x1
XMIDDLE A A_N Y1 Y1_N VB VCC VEE lutra_buf_x1
XRIGHT A1 A1_N Y1 Y1_N VB VCC VEE lutra_buf_x1
.ends lutra_buf_x1_array
