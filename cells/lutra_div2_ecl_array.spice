* lutra_div2_ecl between two mirror images of itself
.subckt lutra_div2_ecl_array CLK1 CLK1_N Q0 Q0_N VB VCC VEE
XLEFT CLK CLK_N Q0 Q0_N VB VCC VEE lutra_div2_ecl
XMIDDLE CLK CLK_N Q1 Q1_N VB VCC VEE lutra_div2_ecl
XRIGHT CLK1 CLK1_N Q1 Q1_N VB VCC VEE lutra_div2_ecl
.ends lutra_div2_ecl_array
