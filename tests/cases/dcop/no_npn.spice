* planted lutra_tail without any npn13G2
.subckt lutra_tail T VB VCC VEE
XRE T VEE VEE rppd w=2u l=1.28u
.ends lutra_tail
