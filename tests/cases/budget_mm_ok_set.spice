.subckt kayread_squarer VDD VSS C1 C2 D DB ISQ SAE BAL_N
XM1 O C1 S VSS sg13_lv_nmos w=8u
+ l=1u mm_ok=1
.ends kayread_squarer
