* lutra_bias before the rework, for the sizing study
* Every resistor is listed as the series strips of its drawn serpentine.
.subckt lutra_bias_before IREF VB VCC VEE
XRNA VCC RN_1 VEE rsil w=0.6u l=26.26u
XRNB RN_1 RN_2 VEE rsil w=0.6u l=26.26u
XRNC RN_2 RN_3 VEE rsil w=0.6u l=26.26u
XRND RN_3 RN_4 VEE rsil w=0.6u l=26.26u
XRNE RN_4 RN_5 VEE rsil w=0.6u l=26.26u
XRNF RN_5 RN_6 VEE rsil w=0.6u l=26.26u
XRNG RN_6 RN_7 VEE rsil w=0.6u l=26.26u
XRNH RN_7 RN_8 VEE rsil w=0.6u l=26.26u
XRNI RN_8 RN_9 VEE rsil w=0.6u l=26.26u
XRNJ RN_9 RN_10 VEE rsil w=0.6u l=26.26u
XRNK RN_10 RN_11 VEE rsil w=0.6u l=26.26u
XRNL RN_11 RN_12 VEE rsil w=0.6u l=26.26u
XRNM RN_12 N1 VEE rsil w=0.6u l=26.26u
XRREFA N1 RREF_1 VEE rsil w=0.6u l=28.35u
XRREFB RREF_1 RREF_2 VEE rsil w=0.6u l=28.35u
XRREFC RREF_2 RREF_3 VEE rsil w=0.6u l=28.35u
XRREFD RREF_3 RREF_4 VEE rsil w=0.6u l=28.35u
XRREFE RREF_4 IREF VEE rsil w=0.6u l=28.35u
XQA G N1 IREF VEE npn13G2 Nx=1
XRPUA VCC RPU_1 VEE rppd w=1u l=22.715u
XRPUB RPU_1 RPU_2 VEE rppd w=1u l=22.715u
XRPUC RPU_2 RPU_3 VEE rppd w=1u l=22.715u
XRPUD RPU_3 RPU_4 VEE rppd w=1u l=22.715u
XRPUE RPU_4 RPU_5 VEE rppd w=1u l=22.715u
XRPUF RPU_5 RPU_6 VEE rppd w=1u l=22.715u
XRPUG RPU_6 G VEE rppd w=1u l=22.715u
XQH HC G VB VEE npn13G2 Nx=1
XRCHA VCC RCH_1 VEE rppd w=1u l=10.535u
XRCHB RCH_1 RCH_2 VEE rppd w=1u l=10.535u
XRCHC RCH_2 HC VEE rppd w=1u l=10.535u
XRVB VB VEE VEE rppd w=1u l=20u
XQD IREF VB ED VEE npn13G2 Nx=1
XRD ED VEE VEE rppd w=1u l=1.28u
.ends lutra_bias_before
