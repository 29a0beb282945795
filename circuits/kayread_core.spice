.subckt kayread_core VDD VSS BL BLREF IBIAS EN PRE_N SEL SAE STB BAL_N DOUT

* ENABLE AND PRECHARGE PHASES
XMPEN ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u      ; drives five gates of the discharge and bias pull-downs
XMNEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPPR PRE PRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u     ; equaliser gate must rise within the 2.5 ns precharge
XMNPR PRE PRE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* EQUALISER
XMEQ BL PRE BLREF VSS sg13_lv_nmos w=2u l=0.13u       ; 1.3 kOhm, joins 350 fF lines well inside 2.5 ns

* BIAS
XBIAS VDD VSS IBIAS EN ENB VCLAMP VSTAND ITAIL kayread_clamp_bias

* CELL AND REFERENCE PATHS
XCELL VDD VSS BL SN VCLAMP VSTAND SEL PRE_N ENB kayread_sense_path
XREFP VDD VSS BLREF SNR VCLAMP VSTAND SEL PRE_N ENB kayread_sense_path

* PAIR, DECISION CHAIN, LATCH
XPAIR VDD VSS SN SNR C1 C2 ITAIL SAE PRE_N kayread_pair
XDEC VDD VSS SN SNR C1 C2 D DB SAE BAL_N STB PRE_N kayread_decision
XLAT VDD VSS D DB STB DOUT kayread_dice_latch

* WIRE ESTIMATES, LOST ONCE DRAWN
CWSN SN VSS 8f
CWSNR SNR VSS 8f
CWC1 C1 VSS 4f
CWC2 C2 VSS 4f
CWBL BL VSS 6f
CWBLR BLREF VSS 6f
.ends kayread_core
