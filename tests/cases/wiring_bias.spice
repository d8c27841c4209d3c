* hand-made bias netlist for the wiring reader
.subckt lutra_bias IREF VB VCC VEE
XQD IREF VB ed VEE npn13g2 nx=1
X0 ed VEE VEE rppd l=1.28u w=1u b=0
Cw0 IREF VEE 2e-15
Cw1 IREF VB 0.5e-15
Cw2 VB VEE 3e-15
.ends lutra_bias
