.subckt kayread_pair VDD VSS B1 B2 C1 C2 ITAIL SAE PRE_N
XRC1 VDD C1 VSS rhigh w=0.5u l=20u
.ends kayread_pair
