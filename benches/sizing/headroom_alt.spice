* lutra_buf_x1 with the former rsil headroom resistor
.subckt lutra_buf_x1_rh A A_N Y Y_N VB VCC VEE
XRL1 VCC Y_N VEE rsil w=0.7u l=29.6u
XRL2 VCC Y VEE rsil w=0.7u l=29.6u
XQ1 Y_N A S VEE npn13G2 Nx=1
XQ2 Y A_N S VEE npn13G2 Nx=1
XRHA S RH_1 VEE rsil w=0.7u l=26.35u
XRHB RH_1 RH_2 VEE rsil w=0.7u l=26.35u
XRHC RH_2 RH_3 VEE rsil w=0.7u l=26.35u
XRHD RH_3 RH_4 VEE rsil w=0.7u l=26.35u
XRHE RH_4 RH_5 VEE rsil w=0.7u l=26.35u
XRHF RH_5 TC VEE rsil w=0.7u l=26.35u
XQT TC VB TE VEE npn13G2 Nx=2
XRE TE VEE VEE rppd w=2u l=1.28u
.ends lutra_buf_x1_rh
