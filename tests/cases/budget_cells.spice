* Cells for the offset-budget tests. The comment after each kit device names the group it belongs to.
.subckt kayread_pair VDD VSS B1 B2 C1 C2 ITAIL SAE PRE_N
XRC1 VDD C1 VSS rppd w=1u l=61u  ; tail_loads
XRC2 VDD C2 VSS rppd
* a continued card with a comment inside it
+ w=1u
+ l=61u  ; tail_loads
XQ1 C1 B1 E VSS npn13G2 Nx=1 selft=0  ; pair
XQ2 C2 B2 e VSS npn13g2 nx=1  ; pair
XN1 C2 B1 B1 VSS npn13G2 Nx=1 selft=0  ; neutralisers
XD1 VSS VSS VSS VSS npn13g2 nx=1  ; neutralisers
XMT E ITAIL T VSS sg13_lv_nmos w=3.25u l=0.5u ng=4  ; tail_loads
XMEQC C1 PRE_N C2 VDD sg13_lv_pmos w=2u l=0.13u  ; tail_loads
RFLOAT E 0 1e15
.ends kayread_pair

.SUBCKT kayread_squarer VDD VSS C1 C2 D DB ISQ SAE BAL_N
XMQ ISQ ISQ VSS VSS sg13_lv_nmos w=1u l=1u  ; squarer_first
XM1 O C1 S VSS sg13_lv_nmos w=8u l=1u ng=2  ; squarer_first
XMTQ S ISQ ST VSS sg13_lv_nmos w=8u l=1u ng=2  ; squarer_first
XMTS st SAE VSS VSS sg13_lv_nmos w=4u l=0.13u  ; squarer_first
XMPD p p VDD VDD sg13_lv_pmos w=16u l=0.5u  ; squarer_first
XMR R O VDD VDD sg13_lv_pmos w=4u l=0.25u  ; squarer_later
XMRQ Q P VDD VDD sg13_lv_pmos
+ w=4u l=0.25u  ; squarer_later
XCAC X G cap_cmim w=3.6u l=3.6u  ; squarer_later
.ENDS kayread_squarer

.subckt kayread_sense_path VDD VSS BL SN VCLAMP VSTAND SEL PRE_N ENB
XRS SN N1 VSS rppd w=1u l=38.5u  ; front_end
XMC X VCLAMP SN VSS sg13_lv_nmos w=10u l=1u  ; front_end
C1 SN VSS 1f
.ends

.subckt kayread_reference VDD VSS BLREF
XRREF RC VSS VSS rhigh w=0.5u l=148.2u  ; front_end
XCCELL RC VSS cap_cmim w=2.6u l=2.6u  ; front_end
.ends kayread_reference

.subckt kayread_dice_latch VDD VSS D DB STB DOUT
XM0 X0 STB D VSS sg13_lv_nmos w=1u l=0.13u  ; latch
.ends kayread_dice_latch

.subckt kayread_top VDD VSS
XPAIR VDD VSS B1 B2 C1 C2 ITAIL SAE PRE_N kayread_pair
XSQR VDD VSS C1 C2 D DB ISQ SAE BAL_N kayread_squarer
XLAT VDD VSS D DB STB DOUT kayread_dice_latch
.ends kayread_top
