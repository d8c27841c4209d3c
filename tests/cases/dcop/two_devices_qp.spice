* planted lutra_tail: the devices of two_devices_pq.spice in the other order
.subckt lutra_tail T VB VCC VEE
VHQC cq VEE 0.90
VHQB bq VEE 0.65
XQQ cq bq VEE VEE npn13G2 Nx=1
VHPC cp VEE 1.30
VHPB bp VEE 0.60
XQP cp bp VEE VEE npn13G2 Nx=1
.ends lutra_tail
