* lutra_tail 1.0 mA tail source
.subckt lutra_tail T VB VCC VEE
XQDA T T DH VEE npn13G2 Nx=4
XQDB DH DH TC VEE npn13G2 Nx=4
XQT TC VB TE VEE npn13G2 Nx=2
XRE TE VEE VEE rppd w=2u l=1.28u
.ends lutra_tail
