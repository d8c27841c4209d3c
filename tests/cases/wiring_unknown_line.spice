* a line kind that an extracted slice never holds
.subckt lutra_buf_x1 A A_N Y Y_N VB VCC VEE
Cw0 A A_N 1e-15
M1 Y A VEE VEE sg13_lv_nmos w=1u l=0.13u
.ends lutra_buf_x1
