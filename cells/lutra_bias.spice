* lutra_bias Vbe/rsil reference and VB mirror
.subckt lutra_bias IREF VB VCC VEE
XRNA VCC RN_1 VEE rsil w=0.6u l=28.45u
XRNB RN_1 RN_2 VEE rsil w=0.6u l=28.45u
XRNC RN_2 RN_3 VEE rsil w=0.6u l=28.45u
XRND RN_3 RN_4 VEE rsil w=0.6u l=28.45u
XRNE RN_4 RN_5 VEE rsil w=0.6u l=28.45u
XRNF RN_5 RN_6 VEE rsil w=0.6u l=28.45u
XRNG RN_6 RN_7 VEE rsil w=0.6u l=28.45u
XRNH RN_7 RN_8 VEE rsil w=0.6u l=28.45u
XRNI RN_8 RN_9 VEE rsil w=0.6u l=28.45u
XRNJ RN_9 RN_10 VEE rsil w=0.6u l=28.45u
XRNK RN_10 RN_11 VEE rsil w=0.6u l=28.45u
XRNL RN_11 N1 VEE rsil w=0.6u l=28.45u
XRREFA N1 RREF_1 VEE rsil w=0.6u l=28.35u
XRREFB RREF_1 RREF_2 VEE rsil w=0.6u l=28.35u
XRREFC RREF_2 RREF_3 VEE rsil w=0.6u l=28.35u
XRREFD RREF_3 RREF_4 VEE rsil w=0.6u l=28.35u
XRREFE RREF_4 IREF VEE rsil w=0.6u l=28.35u
XQA G N1 IREF VEE npn13G2 Nx=1
XRPUA VCC RPU_1 VEE rppd w=1u l=26.5u
XRPUB RPU_1 RPU_2 VEE rppd w=1u l=26.5u
XRPUC RPU_2 RPU_3 VEE rppd w=1u l=26.5u
XRPUD RPU_3 RPU_4 VEE rppd w=1u l=26.5u
XRPUE RPU_4 RPU_5 VEE rppd w=1u l=26.5u
XRPUF RPU_5 G VEE rppd w=1u l=26.5u
XQH HC G VB VEE npn13G2 Nx=1
XRCHA VCC RCH_1 VEE rppd w=1u l=15.8u
XRCHB RCH_1 HC VEE rppd w=1u l=15.8u
XRVB VB VEE VEE rppd w=1u l=20u
XQD IREF VB ED VEE npn13G2 Nx=1
XRD ED VEE VEE rppd w=1u l=1.28u
.ends lutra_bias
