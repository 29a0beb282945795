* read path cells for the model's perturbed reads, with fingers and segments as an extraction writes them
.subckt kayread_sense_path VDD VSS BL SN VCLAMP VSTAND SEL PRE_N ENB
X0 BL SEL x VSS sg13_lv_nmos w=1u l=0.13u
X1 VSS VSTAND x VSS sg13_lv_nmos w=3u l=30u
X2 SN n1 VSS rppd l=77u w=1u b=0
X3 VDD n1 VSS rppd l=77u w=1u b=0
X6 x VCLAMP SN VSS sg13_lv_nmos w=10u l=1u
X10 SN VCLAMP x VSS sg13_lv_nmos w=10u l=1u
Cw0 SN VSS 1f
.ends kayread_sense_path

.subckt kayread_pair VDD VSS B1 B2 C1 C2 ITAIL SAE PRE_N
X3 VDD VDD VSS rppd l=61u w=1u b=0
X5 C2 VDD VSS rppd l=61u w=1u b=0
X10 C1 VDD VSS rppd l=61u w=1u b=0
XQ1_01 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_02 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_03 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ2_01 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_02 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_03 C2 B2 E VSS npn13G2 Nx=1 selft=0
XN1_01 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN2_01 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
.ends kayread_pair

.subckt kayread_decision VDD VSS SN SNR C1 C2 D DB SAE BAL_N STB
XMBP BAL BAL_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMBN BAL BAL_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMJ SN JD SNR VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCC1 G1 C1 cap_cmim w=8u l=8u
XCC2 G2 C2 cap_cmim w=8u l=8u
XMI1P A1 G1 VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1
XMI1N A1 G1 F1 VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
XMF1 F1 SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMI2P A2 G2 VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1
XMI2N A2 G2 F2 VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
XMF2 F2 SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMH1P G1 BAL_N A1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMH1N G1 BAL A1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMH2P G2 BAL_N A2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMH2N A2 BAL G2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMH2N_2 G2 BAL A2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLH HL STBN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMLF FL STB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMLP1 A1 A2 HL VDD sg13_lv_pmos w=2u l=0.25u ng=1
XMLN1 A1 A2 FL VSS sg13_lv_nmos w=1u l=0.25u ng=1
XMLP2 A2 A1 HL VDD sg13_lv_pmos w=2u l=0.25u ng=1
XMLN2 A2 A1 FL VSS sg13_lv_nmos w=1u l=0.25u ng=1
.ends kayread_decision

.subckt kayread_reference VDD VSS BLREF
XMACC BLREF VDD RC VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; access
XRREF RC VSS VSS rhigh w=0.5u l=148.2u b=0 ; 480 kOhm
.ends kayread_reference
