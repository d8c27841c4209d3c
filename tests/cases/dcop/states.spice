* planted lutra_buf_x1: XQ1's collector sits 1.0 V above VEE plus V(A) - V(A_N), XQ2's 0.95 V less it,
* so XQ1 reaches Vce 1.30 V in the state with A high and XQ2 1.25 V in the state with A low
.subckt lutra_buf_x1 A A_N Y Y_N VB VCC VEE
VK1 k1 VEE 1.0
EH1 c1 k1 A A_N 1
VK2 k2 VEE 0.95
EH2 c2 k2 A_N A 1
VHB b VEE 0.5
XQ1 c1 b VEE VEE npn13G2 Nx=1
XQ2 c2 b VEE VEE npn13G2 Nx=1
RY VCC Y 1k
RYN VCC Y_N 1k
.ends lutra_buf_x1
