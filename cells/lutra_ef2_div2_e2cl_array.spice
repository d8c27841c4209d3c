* lutra_ef2 clocking lutra_div2_e2cl by abutment
.subckt lutra_ef2_div2_e2cl_array A A_N Q Q_N VB VCC VEE
XEF A A_N CLK CLK_N VB VCC VEE lutra_ef2
XDIV CLK CLK_N Q Q_N VB VCC VEE lutra_div2_e2cl
.ends lutra_ef2_div2_e2cl_array
