* lutra_tail 1.0 mA tail source
.subckt lutra_tail T VB VCC VEE
XRHA T RH_1 VEE rsil w=0.7u l=26.35u
XRHB RH_1 RH_2 VEE rsil w=0.7u l=26.35u
XRHC RH_2 RH_3 VEE rsil w=0.7u l=26.35u
XRHD RH_3 RH_4 VEE rsil w=0.7u l=26.35u
XRHE RH_4 RH_5 VEE rsil w=0.7u l=26.35u
XRHF RH_5 TC VEE rsil w=0.7u l=26.35u
XQT TC VB TE VEE npn13G2 Nx=2
XRE TE VEE VEE rppd w=2u l=1.28u
.ends lutra_tail
