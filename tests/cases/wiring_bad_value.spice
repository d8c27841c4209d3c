* capacitor line whose value is not a number
.subckt lutra_buf_x1 A A_N Y Y_N VB VCC VEE
Cw0 A A_N 1e-15
Cw1 Y Y_N 3.0e-1x5
.ends lutra_buf_x1
