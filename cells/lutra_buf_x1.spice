* lutra_buf_x1 CML buffer, 1.0 mA
* Each load is the four series rsil strips that are drawn, folded over its own transistor.
.subckt lutra_buf_x1 A A_N Y Y_N VB VCC VEE
XRL1A VCC RL1_1 VEE rsil w=0.7u l=6.41u
XRL1B RL1_1 RL1_2 VEE rsil w=0.7u l=6.41u
XRL1C RL1_2 RL1_3 VEE rsil w=0.7u l=6.41u
XRL1D RL1_3 Y_N VEE rsil w=0.7u l=6.41u
XRL2A VCC RL2_1 VEE rsil w=0.7u l=6.41u
XRL2B RL2_1 RL2_2 VEE rsil w=0.7u l=6.41u
XRL2C RL2_2 RL2_3 VEE rsil w=0.7u l=6.41u
XRL2D RL2_3 Y VEE rsil w=0.7u l=6.41u
XQ1 Y_N A S VEE npn13G2 Nx=1
XQ2 Y A_N S VEE npn13G2 Nx=1
XQDA S S DH VEE npn13G2 Nx=4
XQDB DH DH TC VEE npn13G2 Nx=4
XQT TC VB TE VEE npn13G2 Nx=2
XRE TE VEE VEE rppd w=2u l=1.28u
.ends lutra_buf_x1
