* lutra_latch_e2cl E2CL D-latch, 1.5 mA core and four 1.0 mA followers, transparent while CLK is high
* Each load is the four series rsil strips that are drawn, folded over its own cascode.
* The cascodes' bases sit at VCC, so no top transistor sees two Vbe across it.
* RK keeps about 40 uA in the data or storage pair that the clock has switched off.
.subckt lutra_latch_e2cl D D_N CLK CLK_N Q Q_N VB VCC VEE
XRL1A VCC RL1_1 VEE rsil w=1.05u l=6.37u
XRL1B RL1_1 RL1_2 VEE rsil w=1.05u l=6.37u
XRL1C RL1_2 RL1_3 VEE rsil w=1.05u l=6.37u
XRL1D RL1_3 Q_N VEE rsil w=1.05u l=6.37u
XRL2A VCC RL2_1 VEE rsil w=1.05u l=6.37u
XRL2B RL2_1 RL2_2 VEE rsil w=1.05u l=6.37u
XRL2C RL2_2 RL2_3 VEE rsil w=1.05u l=6.37u
XRL2D RL2_3 Q VEE rsil w=1.05u l=6.37u
XQK1 Q_N VCC X_N VEE npn13G2 Nx=1
XQK2 Q VCC X VEE npn13G2 Nx=1
XQD1 X_N DF SD VEE npn13G2 Nx=1
XQD2 X DF_N SD VEE npn13G2 Nx=1
XQS1 X_N QF SS VEE npn13G2 Nx=1
XQS2 X QF_N SS VEE npn13G2 Nx=1
XQC1 SD CLK SC VEE npn13G2 Nx=2
XQC2 SS CLK_N SC VEE npn13G2 Nx=2
XQT SC VB TE VEE npn13G2 Nx=2
XRE TE VEE VEE rppd w=3.3u l=1.28u
XRKA SD RK_1 VEE rppd w=0.5u l=3u
XRKB RK_1 RK_2 VEE rppd w=0.5u l=3u
XRKC RK_2 SS VEE rppd w=0.5u l=3u
XQFD1 VCC D DF VEE npn13G2 Nx=2
XQFD2 VCC D_N DF_N VEE npn13G2 Nx=2
XQFQ1 VCC Q QF VEE npn13G2 Nx=2
XQFQ2 VCC Q_N QF_N VEE npn13G2 Nx=2
XRFD1 DF VEE VEE rppd w=1u l=9.845u
XRFD2 DF_N VEE VEE rppd w=1u l=9.845u
XRFQ1 QF VEE VEE rppd w=1u l=9.845u
XRFQ2 QF_N VEE VEE rppd w=1u l=9.845u
.ends lutra_latch_e2cl
