* lutra_bias between two mirror images of itself
.subckt lutra_bias_array IREF1 VB VCC VEE
XLEFT IREF VB VCC VEE lutra_bias
XMIDDLE IREF VB VCC VEE lutra_bias
XRIGHT IREF1 VB VCC VEE lutra_bias
.ends lutra_bias_array
