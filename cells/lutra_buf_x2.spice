* lutra_buf_x2 CML buffer, 2.0 mA
.subckt lutra_buf_x2 A A_N Y Y_N VB VCC VEE
XRL1 VCC Y_N VEE rsil w=1.4u l=29.25u
XRL2 VCC Y VEE rsil w=1.4u l=29.25u
XQ1 Y_N A S VEE npn13G2 Nx=2
XQ2 Y A_N S VEE npn13G2 Nx=2
XQDA S S DH VEE npn13G2 Nx=8
XQDB DH DH TC VEE npn13G2 Nx=8
XQT TC VB TE VEE npn13G2 Nx=4
XRE TE VEE VEE rppd w=4u l=1.28u
.ends lutra_buf_x2
