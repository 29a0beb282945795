.subckt kayread_decision VDD VSS SN SNR C1 C2 D DB SAE BAL_N STB
XRG G1 A1 VSS rppd w=1u l=20u
.ends kayread_decision
