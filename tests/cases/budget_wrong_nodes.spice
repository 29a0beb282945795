.subckt kayread_pair VDD VSS B1 B2 C1 C2 ITAIL SAE PRE_N
XQ1 C1 B1 E npn13G2 Nx=1
.ends kayread_pair
