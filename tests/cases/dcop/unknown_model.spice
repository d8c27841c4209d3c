* planted lutra_tail with a resistor of a model that no library defines
.subckt lutra_tail T VB VCC VEE
VHC c VEE 1.0
VHB b VEE 0.5
XQT c b VEE VEE npn13G2 Nx=1
XRB c VEE VEE rnokit w=1u l=1u
.ends lutra_tail
