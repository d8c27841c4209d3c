* planted lutra_div2_ecl: the bases of the slave's data pair sit at VCC instead of the master's outputs, so
* while CLK is low the slave splits its tail current evenly and Q and Q_N meet
.subckt lutra_div2_ecl CLK CLK_N Q Q_N VB VCC VEE
* master
XMRL1A VCC MRL1_1 VEE rsil w=1.05u l=6.37u
XMRL1B MRL1_1 MRL1_2 VEE rsil w=1.05u l=6.37u
XMRL1C MRL1_2 MRL1_3 VEE rsil w=1.05u l=6.37u
XMRL1D MRL1_3 MQ_N VEE rsil w=1.05u l=6.37u
XMRL2A VCC MRL2_1 VEE rsil w=1.05u l=6.37u
XMRL2B MRL2_1 MRL2_2 VEE rsil w=1.05u l=6.37u
XMRL2C MRL2_2 MRL2_3 VEE rsil w=1.05u l=6.37u
XMRL2D MRL2_3 MQ VEE rsil w=1.05u l=6.37u
XMQD1 MQ_N Q_N MSD VEE npn13G2 Nx=1
XMQD2 MQ Q MSD VEE npn13G2 Nx=1
XMQS1 MQ_N MQ MSS VEE npn13G2 Nx=1
XMQS2 MQ MQ_N MSS VEE npn13G2 Nx=1
XMQC1 MSD CLK MSC VEE npn13G2 Nx=2
XMQC2 MSS CLK_N MSC VEE npn13G2 Nx=2
XMQH MSC MSC MTC VEE npn13G2 Nx=8
XMQT MTC VB MTE VEE npn13G2 Nx=3
XMRE MTE VEE VEE rppd w=3u l=1.28u
* slave
XSRL1A VCC SRL1_1 VEE rsil w=1.05u l=6.37u
XSRL1B SRL1_1 SRL1_2 VEE rsil w=1.05u l=6.37u
XSRL1C SRL1_2 SRL1_3 VEE rsil w=1.05u l=6.37u
XSRL1D SRL1_3 Q_N VEE rsil w=1.05u l=6.37u
XSRL2A VCC SRL2_1 VEE rsil w=1.05u l=6.37u
XSRL2B SRL2_1 SRL2_2 VEE rsil w=1.05u l=6.37u
XSRL2C SRL2_2 SRL2_3 VEE rsil w=1.05u l=6.37u
XSRL2D SRL2_3 Q VEE rsil w=1.05u l=6.37u
XSQD1 Q_N VCC SSD VEE npn13G2 Nx=1
XSQD2 Q VCC SSD VEE npn13G2 Nx=1
XSQS1 Q_N Q SSS VEE npn13G2 Nx=1
XSQS2 Q Q_N SSS VEE npn13G2 Nx=1
XSQC1 SSD CLK_N SSC VEE npn13G2 Nx=2
XSQC2 SSS CLK SSC VEE npn13G2 Nx=2
XSQH SSC SSC STC VEE npn13G2 Nx=8
XSQT STC VB STE VEE npn13G2 Nx=3
XSRE STE VEE VEE rppd w=3u l=1.28u
.ends lutra_div2_ecl
