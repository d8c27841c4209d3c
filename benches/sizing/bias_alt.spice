* lutra_bias alternatives that the sizing study dropped
* Every resistor is listed as the series strips of its drawn serpentine.

* QH's collector on the middle tap of the clamp, without RCH
.subckt lutra_bias_tap IREF VB VCC VEE
XRPA VCC RP_1 VEE rsil w=0.8u l=22.11u
XRPB RP_1 RP_2 VEE rsil w=0.8u l=22.11u
XRPC RP_2 RP_3 VEE rsil w=0.8u l=22.11u
XRPD RP_3 RP_4 VEE rsil w=0.8u l=22.11u
XRPE RP_4 VR VEE rsil w=0.8u l=22.11u
XQC3 VR VR VR2 VEE npn13G2 Nx=1
XQC2 VR2 VR2 VR1 VEE npn13G2 Nx=1
XQC1 VR1 VR1 VEE VEE npn13G2 Nx=1
XRNA VR RN_1 VEE rsil w=0.6u l=24.5u
XRNB RN_1 RN_2 VEE rsil w=0.6u l=24.5u
XRNC RN_2 RN_3 VEE rsil w=0.6u l=24.5u
XRND RN_3 RN_4 VEE rsil w=0.6u l=24.5u
XRNE RN_4 N1 VEE rsil w=0.6u l=24.5u
XRREFA N1 RREF_1 VEE rsil w=0.6u l=28.17u
XRREFB RREF_1 RREF_2 VEE rsil w=0.6u l=28.17u
XRREFC RREF_2 RREF_3 VEE rsil w=0.6u l=28.17u
XRREFD RREF_3 RREF_4 VEE rsil w=0.6u l=28.17u
XRREFE RREF_4 IREF VEE rsil w=0.6u l=28.17u
XQA G N1 IREF VEE npn13G2 Nx=1
XRPUA VCC RPU_1 VEE rppd w=1u l=22.715u
XRPUB RPU_1 RPU_2 VEE rppd w=1u l=22.715u
XRPUC RPU_2 RPU_3 VEE rppd w=1u l=22.715u
XRPUD RPU_3 RPU_4 VEE rppd w=1u l=22.715u
XRPUE RPU_4 RPU_5 VEE rppd w=1u l=22.715u
XRPUF RPU_5 RPU_6 VEE rppd w=1u l=22.715u
XRPUG RPU_6 G VEE rppd w=1u l=22.715u
XQH VR2 G VB VEE npn13G2 Nx=1
XRVB VB VEE VEE rppd w=1u l=20u
XQD IREF VB ED VEE npn13G2 Nx=1
XRD ED VEE VEE rppd w=1u l=1.28u
.ends lutra_bias_tap

* QH's collector one diode-connected npn13G2 of Nx = 8 below VR, without RCH
.subckt lutra_bias_diode IREF VB VCC VEE
XRPA VCC RP_1 VEE rsil w=0.8u l=22.11u
XRPB RP_1 RP_2 VEE rsil w=0.8u l=22.11u
XRPC RP_2 RP_3 VEE rsil w=0.8u l=22.11u
XRPD RP_3 RP_4 VEE rsil w=0.8u l=22.11u
XRPE RP_4 VR VEE rsil w=0.8u l=22.11u
XQC3 VR VR VR2 VEE npn13G2 Nx=1
XQC2 VR2 VR2 VR1 VEE npn13G2 Nx=1
XQC1 VR1 VR1 VEE VEE npn13G2 Nx=1
XRNA VR RN_1 VEE rsil w=0.6u l=24.5u
XRNB RN_1 RN_2 VEE rsil w=0.6u l=24.5u
XRNC RN_2 RN_3 VEE rsil w=0.6u l=24.5u
XRND RN_3 RN_4 VEE rsil w=0.6u l=24.5u
XRNE RN_4 N1 VEE rsil w=0.6u l=24.5u
XRREFA N1 RREF_1 VEE rsil w=0.6u l=28.17u
XRREFB RREF_1 RREF_2 VEE rsil w=0.6u l=28.17u
XRREFC RREF_2 RREF_3 VEE rsil w=0.6u l=28.17u
XRREFD RREF_3 RREF_4 VEE rsil w=0.6u l=28.17u
XRREFE RREF_4 IREF VEE rsil w=0.6u l=28.17u
XQA G N1 IREF VEE npn13G2 Nx=1
XRPUA VCC RPU_1 VEE rppd w=1u l=22.715u
XRPUB RPU_1 RPU_2 VEE rppd w=1u l=22.715u
XRPUC RPU_2 RPU_3 VEE rppd w=1u l=22.715u
XRPUD RPU_3 RPU_4 VEE rppd w=1u l=22.715u
XRPUE RPU_4 RPU_5 VEE rppd w=1u l=22.715u
XRPUF RPU_5 RPU_6 VEE rppd w=1u l=22.715u
XRPUG RPU_6 G VEE rppd w=1u l=22.715u
XQHD VR VR HC VEE npn13G2 Nx=8
XQH HC G VB VEE npn13G2 Nx=1
XRVB VB VEE VEE rppd w=1u l=20u
XQD IREF VB ED VEE npn13G2 Nx=1
XRD ED VEE VEE rppd w=1u l=1.28u
.ends lutra_bias_diode

* RPU from VR instead of VCC, RN and RREF sized for it
.subckt lutra_bias_rail IREF VB VCC VEE
XRPA VCC RP_1 VEE rsil w=0.8u l=22.11u
XRPB RP_1 RP_2 VEE rsil w=0.8u l=22.11u
XRPC RP_2 RP_3 VEE rsil w=0.8u l=22.11u
XRPD RP_3 RP_4 VEE rsil w=0.8u l=22.11u
XRPE RP_4 VR VEE rsil w=0.8u l=22.11u
XQC3 VR VR VR2 VEE npn13G2 Nx=1
XQC2 VR2 VR2 VR1 VEE npn13G2 Nx=1
XQC1 VR1 VR1 VEE VEE npn13G2 Nx=1
XRNA VR RN_1 VEE rsil w=0.6u l=23.93u
XRNB RN_1 RN_2 VEE rsil w=0.6u l=23.93u
XRNC RN_2 RN_3 VEE rsil w=0.6u l=23.93u
XRND RN_3 RN_4 VEE rsil w=0.6u l=23.93u
XRNE RN_4 N1 VEE rsil w=0.6u l=23.93u
XRREFA N1 RREF_1 VEE rsil w=0.6u l=26.26u
XRREFB RREF_1 RREF_2 VEE rsil w=0.6u l=26.26u
XRREFC RREF_2 RREF_3 VEE rsil w=0.6u l=26.26u
XRREFD RREF_3 RREF_4 VEE rsil w=0.6u l=26.26u
XRREFE RREF_4 IREF VEE rsil w=0.6u l=26.26u
XQA G N1 IREF VEE npn13G2 Nx=1
XRPUA VR RPU_1 VEE rppd w=1u l=22.715u
XRPUB RPU_1 RPU_2 VEE rppd w=1u l=22.715u
XRPUC RPU_2 RPU_3 VEE rppd w=1u l=22.715u
XRPUD RPU_3 RPU_4 VEE rppd w=1u l=22.715u
XRPUE RPU_4 G VEE rppd w=1u l=22.715u
XRCH VR HC VEE rppd w=1u l=8.0u
XQH HC G VB VEE npn13G2 Nx=1
XRVB VB VEE VEE rppd w=1u l=20u
XQD IREF VB ED VEE npn13G2 Nx=1
XRD ED VEE VEE rppd w=1u l=1.28u
.ends lutra_bias_rail

* the former circuit with RCH halved
.subckt lutra_bias_before_rch IREF VB VCC VEE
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
XRCHA VCC RCH_1 VEE rppd w=1u l=5.27u
XRCHB RCH_1 RCH_2 VEE rppd w=1u l=5.27u
XRCHC RCH_2 HC VEE rppd w=1u l=5.27u
XRVB VB VEE VEE rppd w=1u l=20u
XQD IREF VB ED VEE npn13G2 Nx=1
XRD ED VEE VEE rppd w=1u l=1.28u
.ends lutra_bias_before_rch
