* lutra_ef2 double emitter follower, L0 to L2
* The second follower's collector returns to VCC through a diode-connected npn13G2.
.subckt lutra_ef2 A A_N Y Y_N VB VCC VEE
XQ1A VCC A MA VEE npn13G2 Nx=2
XQ1B VCC A_N MB VEE npn13G2 Nx=2
XR1A MA VEE VEE rppd w=1u l=9.845u
XR1B MB VEE VEE rppd w=1u l=9.845u
XQDA VCC VCC DA VEE npn13G2 Nx=2
XQDB VCC VCC DB VEE npn13G2 Nx=2
XQ2A DA MA Y VEE npn13G2 Nx=2
XQ2B DB MB Y_N VEE npn13G2 Nx=2
XR2A Y VEE VEE rppd w=1u l=6.565u
XR2B Y_N VEE VEE rppd w=1u l=6.565u
.ends lutra_ef2
