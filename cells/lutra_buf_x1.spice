* lutra_buf_x1 CML buffer, 1.0 mA
.subckt lutra_buf_x1 A A_N Y Y_N VB VCC VEE
XRL1 VCC Y_N VEE rsil w=0.7u l=29.6u
XRL2 VCC Y VEE rsil w=0.7u l=29.6u
XQ1 Y_N A S VEE npn13G2 Nx=1
XQ2 Y A_N S VEE npn13G2 Nx=1
XQDA S S DH VEE npn13G2 Nx=4
XQDB DH DH TC VEE npn13G2 Nx=4
XQT TC VB TE VEE npn13G2 Nx=2
XRE TE VEE VEE rppd w=2u l=1.28u
.ends lutra_buf_x1
