* lutra_div2_e2cl static divide-by-2 from two E2CL latches, CLK at L2, 11 mA
* The master M is transparent while CLK is high and the slave S while CLK is low. The slave's
* outputs are Q and Q_N, and the master takes them back crossed, so the divider toggles once
* per clock period.
.subckt lutra_div2_e2cl CLK CLK_N Q Q_N VB VCC VEE
* master
XMRL1A VCC MRL1_1 VEE rsil w=1.05u l=6.37u
XMRL1B MRL1_1 MRL1_2 VEE rsil w=1.05u l=6.37u
XMRL1C MRL1_2 MRL1_3 VEE rsil w=1.05u l=6.37u
XMRL1D MRL1_3 MQ_N VEE rsil w=1.05u l=6.37u
XMRL2A VCC MRL2_1 VEE rsil w=1.05u l=6.37u
XMRL2B MRL2_1 MRL2_2 VEE rsil w=1.05u l=6.37u
XMRL2C MRL2_2 MRL2_3 VEE rsil w=1.05u l=6.37u
XMRL2D MRL2_3 MQ VEE rsil w=1.05u l=6.37u
XMQK1 MQ_N VCC MX_N VEE npn13G2 Nx=1
XMQK2 MQ VCC MX VEE npn13G2 Nx=1
XMQD1 MX_N MDF MSD VEE npn13G2 Nx=1
XMQD2 MX MDF_N MSD VEE npn13G2 Nx=1
XMQS1 MX_N MQF MSS VEE npn13G2 Nx=1
XMQS2 MX MQF_N MSS VEE npn13G2 Nx=1
XMQC1 MSD CLK MSC VEE npn13G2 Nx=2
XMQC2 MSS CLK_N MSC VEE npn13G2 Nx=2
XMQT MSC VB MTE VEE npn13G2 Nx=2
XMRE MTE VEE VEE rppd w=3.3u l=1.28u
XMRKA MSD MRK_1 VEE rppd w=0.5u l=3u
XMRKB MRK_1 MRK_2 VEE rppd w=0.5u l=3u
XMRKC MRK_2 MSS VEE rppd w=0.5u l=3u
XMQFD1 VCC Q_N MDF VEE npn13G2 Nx=2
XMQFD2 VCC Q MDF_N VEE npn13G2 Nx=2
XMQFQ1 VCC MQ MQF VEE npn13G2 Nx=2
XMQFQ2 VCC MQ_N MQF_N VEE npn13G2 Nx=2
XMRFD1 MDF VEE VEE rppd w=1u l=9.845u
XMRFD2 MDF_N VEE VEE rppd w=1u l=9.845u
XMRFQ1 MQF VEE VEE rppd w=1u l=9.845u
XMRFQ2 MQF_N VEE VEE rppd w=1u l=9.845u
* slave
XSRL1A VCC SRL1_1 VEE rsil w=1.05u l=6.37u
XSRL1B SRL1_1 SRL1_2 VEE rsil w=1.05u l=6.37u
XSRL1C SRL1_2 SRL1_3 VEE rsil w=1.05u l=6.37u
XSRL1D SRL1_3 Q_N VEE rsil w=1.05u l=6.37u
XSRL2A VCC SRL2_1 VEE rsil w=1.05u l=6.37u
XSRL2B SRL2_1 SRL2_2 VEE rsil w=1.05u l=6.37u
XSRL2C SRL2_2 SRL2_3 VEE rsil w=1.05u l=6.37u
XSRL2D SRL2_3 Q VEE rsil w=1.05u l=6.37u
XSQK1 Q_N VCC SX_N VEE npn13G2 Nx=1
XSQK2 Q VCC SX VEE npn13G2 Nx=1
XSQD1 SX_N SDF SSD VEE npn13G2 Nx=1
XSQD2 SX SDF_N SSD VEE npn13G2 Nx=1
XSQS1 SX_N SQF SSS VEE npn13G2 Nx=1
XSQS2 SX SQF_N SSS VEE npn13G2 Nx=1
XSQC1 SSD CLK_N SSC VEE npn13G2 Nx=2
XSQC2 SSS CLK SSC VEE npn13G2 Nx=2
XSQT SSC VB STE VEE npn13G2 Nx=2
XSRE STE VEE VEE rppd w=3.3u l=1.28u
XSRKA SSD SRK_1 VEE rppd w=0.5u l=3u
XSRKB SRK_1 SRK_2 VEE rppd w=0.5u l=3u
XSRKC SRK_2 SSS VEE rppd w=0.5u l=3u
XSQFD1 VCC MQ SDF VEE npn13G2 Nx=2
XSQFD2 VCC MQ_N SDF_N VEE npn13G2 Nx=2
XSQFQ1 VCC Q SQF VEE npn13G2 Nx=2
XSQFQ2 VCC Q_N SQF_N VEE npn13G2 Nx=2
XSRFD1 SDF VEE VEE rppd w=1u l=9.845u
XSRFD2 SDF_N VEE VEE rppd w=1u l=9.845u
XSRFQ1 SQF VEE VEE rppd w=1u l=9.845u
XSRFQ2 SQF_N VEE VEE rppd w=1u l=9.845u
.ends lutra_div2_e2cl
