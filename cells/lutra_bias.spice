* lutra_bias Vbe/rsil reference and VB mirror
* Every resistor is listed as the series strips of its drawn serpentine.
.subckt lutra_bias IREF VB VCC VEE
* clamped rail
* QC1 to QC3 hold VR three Vbe above VEE, so RP takes the whole supply range and no node
* below VR moves with VCC.
XRPA VCC RP_1 VEE rsil w=0.8u l=22.11u
XRPB RP_1 RP_2 VEE rsil w=0.8u l=22.11u
XRPC RP_2 RP_3 VEE rsil w=0.8u l=22.11u
XRPD RP_3 RP_4 VEE rsil w=0.8u l=22.11u
XRPE RP_4 VR VEE rsil w=0.8u l=22.11u
XQC3 VR VR VR2 VEE npn13G2 Nx=1
XQC2 VR2 VR2 VR1 VEE npn13G2 Nx=1
XQC1 VR1 VR1 VEE VEE npn13G2 Nx=1
* Vbe/rsil reference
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
* loop amplifier load and VB follower
XRPUA VCC RPU_1 VEE rppd w=1u l=22.715u
XRPUB RPU_1 RPU_2 VEE rppd w=1u l=22.715u
XRPUC RPU_2 RPU_3 VEE rppd w=1u l=22.715u
XRPUD RPU_3 RPU_4 VEE rppd w=1u l=22.715u
XRPUE RPU_4 RPU_5 VEE rppd w=1u l=22.715u
XRPUF RPU_5 RPU_6 VEE rppd w=1u l=22.715u
XRPUG RPU_6 G VEE rppd w=1u l=22.715u
XRCH VR HC VEE rppd w=1u l=8.0u
XQH HC G VB VEE npn13G2 Nx=1
XRVB VB VEE VEE rppd w=1u l=20u
* VB mirror
XQD IREF VB ED VEE npn13G2 Nx=1
XRD ED VEE VEE rppd w=1u l=1.28u
.ends lutra_bias
