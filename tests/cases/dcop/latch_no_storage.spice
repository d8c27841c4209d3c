* planted lutra_latch_ecl: the storage pair's bases sit at VCC instead of the outputs, so the pair splits the tail
* current evenly while CLK is low, and Q and Q_N meet instead of holding the value that D wrote
.subckt lutra_latch_ecl D D_N CLK CLK_N Q Q_N VB VCC VEE
XRL1A VCC RL1_1 VEE rsil w=1.05u l=6.37u
XRL1B RL1_1 RL1_2 VEE rsil w=1.05u l=6.37u
XRL1C RL1_2 RL1_3 VEE rsil w=1.05u l=6.37u
XRL1D RL1_3 Q_N VEE rsil w=1.05u l=6.37u
XRL2A VCC RL2_1 VEE rsil w=1.05u l=6.37u
XRL2B RL2_1 RL2_2 VEE rsil w=1.05u l=6.37u
XRL2C RL2_2 RL2_3 VEE rsil w=1.05u l=6.37u
XRL2D RL2_3 Q VEE rsil w=1.05u l=6.37u
XQD1 Q_N D SD VEE npn13G2 Nx=1
XQD2 Q D_N SD VEE npn13G2 Nx=1
XQS1 Q_N VCC SS VEE npn13G2 Nx=1
XQS2 Q VCC SS VEE npn13G2 Nx=1
XQC1 SD CLK SC VEE npn13G2 Nx=2
XQC2 SS CLK_N SC VEE npn13G2 Nx=2
XQH SC SC TC VEE npn13G2 Nx=8
XQT TC VB TE VEE npn13G2 Nx=3
XRE TE VEE VEE rppd w=3u l=1.28u
.ends lutra_latch_ecl
