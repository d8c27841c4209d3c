* hand-made tail netlist for the wiring reader
.subckt lutra_tail T VB VCC VEE
XQT T VB te VEE npn13g2 nx=2
X0 te VEE VEE rppd l=1.28u w=2u b=0
Cw0 T VEE 1.25e-15
Cw1 VB VEE 3e-15
.ends lutra_tail
