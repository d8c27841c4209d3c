* planted lutra_tail: 3.6 mA forced into the collector of XQT (Nx = 1), whose base follows its collector
.subckt lutra_tail T VB VCC VEE
IHC VCC c 3.6m
EHB b VEE c VEE 1
XQT c b VEE VEE npn13G2 Nx=1
VHZ z VEE 0.6
XQZ z z VEE VEE npn13G2 Nx=1
.ends lutra_tail
