* hand-made buffer netlist for the wiring reader, values chosen for hand sums
.subckt lutra_buf_x1 A A_N Y Y_N VB VCC VEE
X0 VCC Y VEE rsil l=29.6u w=0.7u
X1 Y_N VCC VEE rsil l=29.6u w=0.7u
X2 te VEE VEE rppd l=1.28u w=2u b=0
XQ1 Y_N A s VEE npn13g2 nx=1
XQ2 Y A_N s VEE npn13g2
+ nx=1
XQT s VB te VEE npn13g2 nx=2
Cw0 A A_N 1e-15
Cw1 A VEE 2e-15
Cw2 A s 0.5f
Cw3 A_N VEE 1.5e-15
Cw4 Y Y_N 3e-15
Cw5 Y VEE 4e-15
Cw6 Y A_N 1e-15
Cw7 Y_N VEE 2.5e-15
Cw8 y_n vcc 2.5e-16
Cw9 VB VEE 5e-15
Cw10 net_1 VEE 1e-15
Rfloat0 net_1 0 1e15
.ends lutra_buf_x1
