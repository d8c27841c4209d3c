* hand-made gap netlist for the wiring reader
.subckt lutra_gap VB VCC VEE
Cw0 VB VEE 4e-16
.ends lutra_gap
