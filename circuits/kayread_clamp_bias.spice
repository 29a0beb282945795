.subckt kayread_clamp_bias VDD VSS IBIAS EN ENB VCLAMP VSTAND ITAIL

* REPLICA AND TWIN
XMIN VCLAMP ENB IBIAS VDD sg13_lv_pmos w=1u l=0.5u ng=1 ; input switch, PMOS so it conducts at any VCLAMP
XMREP VCLAMP VCLAMP RS VSS sg13_lv_nmos w=18u l=1u ng=2 ; 1 uA at the clamps' density (1.12 uA in 20 um at trip)
XRREP1 RS RSM VSS rppd w=0.5u l=228u b=0 ; 238 kOhm in two segments, BL centred at 0.25 V at trip
XRREP2 RSM VSS VSS rppd w=0.5u l=228u b=0
XMTWIN TD VCLAMP RT VSS sg13_lv_nmos w=18u l=1u ng=2 ; copies the replica current for the mirrors
XRTWIN1 RT RTM VSS rppd w=0.5u l=228u b=0 ; own 238 kOhm, so the twin's drain voltage barely moves its current
XRTWIN2 RTM VSS VSS rppd w=0.5u l=228u b=0
XMTWSW PB EN TD VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; opens the twin in power-down, where it leaks 260 nA at the fast corner

* PMOS MIRROR
XMP0 PB PB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ; master, small gate area for a fast wake-up
XMP1 ITAIL PB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ; 1 uA to the pair tail master
XMP3 VSTAND PB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ; 1 uA to the standing master

* STANDING MASTER
XMST VSTAND VSTAND VSS VSS sg13_lv_nmos w=5u l=30u ng=1 ; same L as the 0.6 uA sinks, ratio 5/3

* POWER-DOWN
XMOFFCL VCLAMP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ; long L keeps leakage off the replica
XMOFFST VSTAND ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMOFFPB PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

.ends kayread_clamp_bias
