* planted lutra_tail: XQT held at Vbc +0.41 V, XQZ a diode at 0.6 V
.subckt lutra_tail T VB VCC VEE
VHC c VEE 0.19
VHB b VEE 0.6
VHE e VEE 0
XQT c b e VEE npn13G2 Nx=1
VHZ z VEE 0.6
XQZ z z VEE VEE npn13G2 Nx=1
.ends lutra_tail
