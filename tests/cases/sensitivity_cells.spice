* read path cells with fingers and segments, as an extraction writes them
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
X16 C2 B1 B1 VSS npn13g2 nx=1
.ends kayread_pair

.subckt kayread_squarer VDD VSS C1 C2 D DB ISQ SAE BAL_N
X4 o C1 s VSS sg13_lv_nmos w=4u l=1u
X52 s C1 o VSS sg13_lv_nmos w=4u l=1u
X26 s C2 p VSS sg13_lv_nmos w=8u l=1u
X24 o l VDD VDD sg13_lv_pmos w=8u l=0.5u
X13 VDD l p VDD sg13_lv_pmos w=8u l=0.5u
X36 r o VDD VDD sg13_lv_pmos w=4u l=0.25u
X12 r q rs VSS sg13_lv_nmos w=2u l=0.25u
X42 q p VDD VDD sg13_lv_pmos w=4u l=0.25u
X14 q q rq VSS sg13_lv_nmos w=2u l=0.25u
X29 g l VDD VDD sg13_lv_pmos w=4u l=0.25u
X6 g r gs VSS sg13_lv_nmos w=2u l=0.25u
.ends kayread_squarer

.subckt kayread_reference VDD VSS BLREF
XMACC BLREF VDD RC VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; access
XRREF RC VSS VSS rhigh w=0.5u l=148.2u b=0 ; 480 kOhm
.ends kayread_reference
