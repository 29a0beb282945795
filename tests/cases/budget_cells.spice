* Cells for the offset-budget tests. The comment after each kit device names the group it belongs to.
.subckt kayread_pair VDD VSS B1 B2 C1 C2 ITAIL SAE PRE_N
XRC1 VDD C1 VSS rppd w=1u l=61u  ; tail_loads
XRC2 VDD C2 VSS rppd
* a continued card with a comment inside it
+ w=1u
+ l=61u  ; tail_loads
XQ1 C1 B1 E VSS npn13G2 Nx=1 selft=0  ; pair
XQ2 C2 B2 e VSS npn13g2 nx=1  ; pair
XN1 C2 B1 B1 VSS npn13G2 Nx=1 selft=0  ; pair
XN2 C1 B2 B2 VSS npn13g2 nx=1  ; pair
XMT E ITAIL T VSS sg13_lv_nmos w=3.25u l=0.5u ng=4  ; tail_loads
XMEQC C1 PRE_N C2 VDD sg13_lv_pmos w=2u l=0.13u  ; tail_loads
RFLOAT E 0 1e15
.ends kayread_pair

* XMBP and XMBN drive BAL, while XMBP1 to XMBN2 form the DB output.
.SUBCKT kayread_decision VDD VSS SN SNR C1 C2 D DB SAE BAL_N STB
XMBP BAL BAL_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; coupling_inverters
XMBN BAL BAL_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; coupling_inverters
XMJDN JD BAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; coupling_inverters
XMJ SN JD SNR VDD sg13_lv_pmos w=0.5u l=0.13u  ; coupling_inverters
XCC1 G1 C1 cap_cmim w=8u l=8u  ; coupling_inverters
XMI1N A1 G1 F1 VSS sg13_lv_nmos w=0.3u l=0.3u  ; coupling_inverters
XMI2P A2 G2 VDD VDD sg13_lv_pmos w=0.6u l=0.3u  ; coupling_inverters
XMF1 F1 SAE VSS VSS sg13_lv_nmos w=1u l=0.13u  ; coupling_inverters
XMH1P G1 BAL_N A1 VDD sg13_lv_pmos
+ w=1u l=0.13u  ; coupling_inverters
XMH2N G2 BAL A2 VSS sg13_lv_nmos w=1u l=0.13u  ; coupling_inverters
XMSP STBN STB VDD VDD sg13_lv_pmos w=1u l=0.13u  ; clocked_latch
XMLH HL STBN VDD VDD sg13_lv_pmos w=2u l=0.13u  ; clocked_latch
XMLF FL STB VSS VSS sg13_lv_nmos w=1u l=0.13u  ; clocked_latch
XMLP1 A1 A2 HL VDD sg13_lv_pmos w=2u l=0.25u  ; clocked_latch
XMLN2 A2 A1 FL VSS sg13_lv_nmos w=1u l=0.25u  ; clocked_latch
XMSDN STBD STBX VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; clocked_latch
XMDP2 D A1 DPS VDD sg13_lv_pmos w=1u l=0.13u  ; clocked_latch
XMDN1 D A1 VSS VSS sg13_lv_nmos w=1u l=0.13u  ; clocked_latch
XMBP1 BPS STBD VDD VDD sg13_lv_pmos w=1u l=0.13u  ; clocked_latch
XMBN1 DB A2 VSS VSS sg13_lv_nmos w=1u l=0.13u  ; clocked_latch
CWA1 A1 VSS 1f
.ENDS kayread_decision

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
XM0 X0 STB D VSS sg13_lv_nmos w=1u l=0.13u  ; dice_buffers
.ends kayread_dice_latch

.subckt kayread_top VDD VSS
XPAIR VDD VSS B1 B2 C1 C2 ITAIL SAE PRE_N kayread_pair
XDEC VDD VSS SN SNR C1 C2 D DB SAE BAL_N STB kayread_decision
XLAT VDD VSS D DB STB DOUT kayread_dice_latch
.ends kayread_top
