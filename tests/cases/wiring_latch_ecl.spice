* hand-made ECL latch netlist for the wiring report, every signal net within 8.5 fF effective
.subckt lutra_latch_ecl D D_N CLK CLK_N Q Q_N VB VCC VEE
X0 VCC Q VEE rsil l=6.37u w=1.05u
X1 VCC Q_N VEE rsil l=6.37u w=1.05u
X2 te VEE VEE rppd l=1.28u w=3u b=0
XQT tc VB te VEE npn13g2 nx=3
XQH sc sc tc VEE npn13g2 nx=8
XQC1 sd CLK sc VEE npn13g2 nx=2
XQC2 ss CLK_N sc VEE npn13g2 nx=2
XQD1 Q_N D sd VEE npn13g2 nx=1
XQD2 Q D_N sd VEE npn13g2 nx=1
XQS1 Q_N Q ss VEE npn13g2 nx=1
XQS2 Q Q_N ss VEE npn13g2 nx=1
Cw0 D D_N 0.5f
Cw1 D VEE 2f
Cw2 D_N VEE 2.5f
Cw3 CLK CLK_N 1f
Cw4 CLK VEE 2f
Cw5 CLK_N VEE 2f
Cw6 Q Q_N 2f
Cw7 Q VEE 4f
Cw8 Q_N VEE 3.5f
Cw9 Q_N ss 0.7f
Cw10 sd VEE 1f
Cw11 VB VEE 3f
.ends lutra_latch_ecl
