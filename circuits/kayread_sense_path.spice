.subckt kayread_sense_path VDD VSS BL SN VCLAMP VSTAND SEL PRE_N ENB

* CELL SIDE
XMSEL BL SEL X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; under 1 kOhm, 5 mV at a 50 kOhm cell
XMDIS BL ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ; long L, it leaks at 0.25 V through every read
XMSINK X VSTAND VSS VSS sg13_lv_nmos w=3u l=30u ng=1 ; 0.6 uA standing, 90 um2 in strong inversion for matching

* CLAMP AND LOAD
XMCL SN VCLAMP X VSS sg13_lv_nmos w=20u l=1u ng=2 ; weak inversion for gm, 20 um2 for matching
XRLOAD VDD SN VSS rppd w=1u l=154u b=0 ; 40 kOhm, SN 45 mV below VDD at trip
XMPRE SN PRE_N VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; resets SN and the pair bases to VDD within 2.5 ns, so no history is left

.ends kayread_sense_path
