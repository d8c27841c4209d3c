* hand-made ECL divider netlist for the wiring report: CLK at 13.99 fF and CLK_N at 14.01 fF,
* Q at 8.50 fF and Q_N at 8.51 fF effective
.subckt lutra_div2_ecl CLK CLK_N Q Q_N VB VCC VEE
X0 VCC MQ VEE rsil l=6.37u w=1.05u
X1 VCC MQ_N VEE rsil l=6.37u w=1.05u
X2 VCC Q VEE rsil l=6.37u w=1.05u
X3 VCC Q_N VEE rsil l=6.37u w=1.05u
XMQC1 msd CLK msc VEE npn13g2 nx=2
XMQC2 mss CLK_N msc VEE npn13g2 nx=2
XMQD1 MQ_N Q_N msd VEE npn13g2 nx=1
XMQD2 MQ Q msd VEE npn13g2 nx=1
XSQC1 ssd CLK_N ssc VEE npn13g2 nx=2
XSQC2 sss CLK ssc VEE npn13g2 nx=2
XSQD1 Q_N MQ ssd VEE npn13g2 nx=1
XSQD2 Q MQ_N ssd VEE npn13g2 nx=1
Cw0 CLK CLK_N 2f
Cw1 CLK VEE 9.99f
Cw2 CLK_N VEE 10.01f
Cw3 Q Q_N 1f
Cw4 Q VEE 6.5f
Cw5 Q_N VEE 6.51f
Cw6 MQ MQ_N 1.5f
Cw7 MQ VEE 4f
Cw8 MQ_N msd 4.5f
Cw9 VB VEE 3f
.ends lutra_div2_ecl
