* hand-made E2CL divider netlist for the wiring report, every signal net within its budget
.subckt lutra_div2_e2cl CLK CLK_N Q Q_N VB VCC VEE
XMQC1 msd CLK msc VEE npn13g2 nx=2
XMQC2 mss CLK_N msc VEE npn13g2 nx=2
XSQC1 ssd CLK_N ssc VEE npn13g2 nx=2
XSQC2 sss CLK ssc VEE npn13g2 nx=2
XMQK1 MQ_N VCC mx_n VEE npn13g2 nx=1
XMQK2 MQ VCC mx VEE npn13g2 nx=1
XSQK1 Q_N VCC sx_n VEE npn13g2 nx=1
XSQK2 Q VCC sx VEE npn13g2 nx=1
XMQFD1 VCC Q_N mdf VEE npn13g2 nx=2
XMQFD2 VCC Q mdf_n VEE npn13g2 nx=2
XMQFQ1 VCC MQ mqf VEE npn13g2 nx=2
XMQFQ2 VCC MQ_N mqf_n VEE npn13g2 nx=2
XSQFD1 VCC MQ sdf VEE npn13g2 nx=2
XSQFD2 VCC MQ_N sdf_n VEE npn13g2 nx=2
XSQFQ1 VCC Q sqf VEE npn13g2 nx=2
XSQFQ2 VCC Q_N sqf_n VEE npn13g2 nx=2
Cw0 CLK CLK_N 2f
Cw1 CLK VEE 9f
Cw2 CLK_N VEE 9f
Cw3 Q Q_N 1f
Cw4 Q VEE 6f
Cw5 Q_N VEE 6f
Cw6 MQ MQ_N 1f
Cw7 MQ VEE 5.5f
Cw8 MQ_N VEE 5.5f
Cw9 mx mx_n 0.5f
Cw10 mx VEE 5f
Cw11 mx_n VEE 5f
Cw12 mdf mdf_n 0.5f
Cw13 mdf VEE 5f
Cw14 mdf_n VEE 5f
Cw15 mqf mqf_n 0.5f
Cw16 mqf VEE 5f
Cw17 mqf_n VEE 5f
Cw18 sx sx_n 0.5f
Cw19 sx VEE 5f
Cw20 sx_n VEE 5f
Cw21 sdf sdf_n 0.5f
Cw22 sdf VEE 5f
Cw23 sdf_n VEE 5f
Cw24 sqf sqf_n 0.5f
Cw25 sqf VEE 5f
Cw26 sqf_n VEE 5f
.ends lutra_div2_e2cl
