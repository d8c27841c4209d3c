* Latches clocked through the real followers
* CLK and CLK_N are driven at L0, and the follower slice brings them to the latch's own level.
.subckt lutra_latch_ecl_ef1 D D_N CLK CLK_N Q Q_N VB VCC VEE
XEF CLK CLK_N L1 L1_N VB VCC VEE lutra_ef1
XLATCH D D_N L1 L1_N Q Q_N VB VCC VEE lutra_latch_ecl
.ends lutra_latch_ecl_ef1

.subckt lutra_latch_e2cl_ef2 D D_N CLK CLK_N Q Q_N VB VCC VEE
XEF CLK CLK_N L2 L2_N VB VCC VEE lutra_ef2
XLATCH D D_N L2 L2_N Q Q_N VB VCC VEE lutra_latch_e2cl
.ends lutra_latch_e2cl_ef2
