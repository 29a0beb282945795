.subckt kayread_decision VDD VSS SN SNR C1 C2 D DB SAE BAL_N STB
XMI1N A1 G1 F1 VSS sg13_lv_nmos w=0.3u
+ l=0.3u mm_ok=1
.ends kayread_decision
