* lutra_latch_e2cl between two mirror images of itself
.subckt lutra_latch_e2cl_array D1 D1_N CLK1 CLK1_N Q0 Q0_N VB VCC VEE
XLEFT D D_N CLK CLK_N Q0 Q0_N VB VCC VEE lutra_latch_e2cl
XMIDDLE D D_N CLK CLK_N Q1 Q1_N VB VCC VEE lutra_latch_e2cl
XRIGHT D1 D1_N CLK1 CLK1_N Q1 Q1_N VB VCC VEE lutra_latch_e2cl
.ends lutra_latch_e2cl_array
