* lutra_ef1 clocking lutra_div2_ecl by abutment
.subckt lutra_ef1_div2_ecl_array A A_N Q Q_N VB VCC VEE
XEF A A_N CLK CLK_N VB VCC VEE lutra_ef1
XDIV CLK CLK_N Q Q_N VB VCC VEE lutra_div2_ecl
.ends lutra_ef1_div2_ecl_array
