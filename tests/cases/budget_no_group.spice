.subckt kayread_spare VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends kayread_spare
