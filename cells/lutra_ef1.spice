* lutra_ef1 emitter-follower level shifter, L0 to L1
.subckt lutra_ef1 A A_N Y Y_N VB VCC VEE
XQA VCC A Y VEE npn13G2 Nx=2
XQB VCC A_N Y_N VEE npn13G2 Nx=2
XRA Y VEE VEE rppd w=1u l=9.845u
XRB Y_N VEE VEE rppd w=1u l=9.845u
.ends lutra_ef1
