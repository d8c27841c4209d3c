* planted lutra_tail: XQP at Vce 1.30 V and Vbc -0.70 V, then XQQ at Vce 0.90 V, Vbc -0.25 V and the larger Vbe
.subckt lutra_tail T VB VCC VEE
VHPC cp VEE 1.30
VHPB bp VEE 0.60
XQP cp bp VEE VEE npn13G2 Nx=1
VHQC cq VEE 0.90
VHQB bq VEE 0.65
XQQ cq bq VEE VEE npn13G2 Nx=1
.ends lutra_tail
