* lutra_tail between two mirror images of itself
.subckt lutra_tail_array T0 VB VCC VEE
XLEFT T0 VB VCC VEE lutra_tail
XMIDDLE T VB VCC VEE lutra_tail
XRIGHT T VB VCC VEE lutra_tail
.ends lutra_tail_array
