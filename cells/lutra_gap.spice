* lutra_gap empty spacer slice
.subckt lutra_gap VB VCC VEE
.ends lutra_gap
