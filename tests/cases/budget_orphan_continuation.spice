+ w=1u l=1u
.subckt kayread_squarer VDD VSS C1 C2 D DB ISQ SAE BAL_N
.ends kayread_squarer
