.subckt kayread_decision VDD VSS SN SNR C1 C2 D DB SAE BAL_N STB
X12 a_310_n44# a1 VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends kayread_decision
