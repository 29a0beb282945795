.subckt kayread_decision VDD VSS SN SNR C1 C2 D DB SAE BAL_N STB
XMX G1 STB A1 VSS sg13_lv_nmos w=1u l=0.13u
.ends kayread_decision
