* hand-made E2CL latch netlist for the wiring report, Q at 8.49 fF and Q_N at 8.51 fF effective
.subckt lutra_latch_e2cl D D_N CLK CLK_N Q Q_N VB VCC VEE
X0 VCC Q VEE rsil l=6.37u w=1.05u
X1 VCC Q_N VEE rsil l=6.37u w=1.05u
X2 te VEE VEE rppd l=1.28u w=3.3u b=0
X3 sd ss VEE rppd l=3u w=0.5u b=0
X4 df VEE VEE rppd l=9.845u w=1u b=0
X5 df_n VEE VEE rppd l=9.845u w=1u b=0
X6 qf VEE VEE rppd l=9.845u w=1u b=0
X7 qf_n VEE VEE rppd l=9.845u w=1u b=0
XQT sc VB te VEE npn13g2 nx=2
XQC1 sd CLK sc VEE npn13g2 nx=2
XQC2 ss CLK_N sc VEE npn13g2 nx=2
XQD1 x_n df sd VEE npn13g2 nx=1
XQD2 x df_n sd VEE npn13g2 nx=1
XQS1 x_n qf ss VEE npn13g2 nx=1
XQS2 x qf_n ss VEE npn13g2 nx=1
XQK1 Q_N VCC x_n VEE npn13g2 nx=1
XQK2 Q VCC x VEE npn13g2 nx=1
XQFD1 VCC D df VEE npn13g2 nx=2
XQFD2 VCC D_N df_n VEE npn13g2 nx=2
XQFQ1 VCC Q qf VEE npn13g2 nx=2
XQFQ2 VCC Q_N qf_n VEE npn13g2 nx=2
Cw0 D D_N 0.5f
Cw1 D VEE 2f
Cw2 D_N VEE 2f
Cw3 CLK CLK_N 0.8f
Cw4 CLK VEE 2.5f
Cw5 CLK_N VEE 2.5f
Cw6 Q Q_N 1.745f
Cw7 Q VEE 4.5f
Cw8 Q qf_n 0.5f
Cw9 Q_N VEE 5.02f
Cw10 x x_n 0.1f
Cw11 x VEE 3f
Cw12 x_n VEE 3f
Cw13 df df_n 1f
Cw14 df VEE 5f
Cw15 df_n VEE 5f
Cw16 qf qf_n 1f
Cw17 qf VEE 4f
Cw18 qf_n VCC 4f
Cw19 sd VEE 1f
.ends lutra_latch_e2cl
