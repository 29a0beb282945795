+ w=1u l=1u
.subckt kayread_decision VDD VSS SN SNR C1 C2 D DB SAE BAL_N STB
.ends kayread_decision
