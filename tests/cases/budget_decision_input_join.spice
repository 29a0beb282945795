* The input and collector joins of the decision block as Magic extracts it, drain and source swapped on some devices. The
* comment after each device names the schematic instance that it stands for and the group of that instance.
.subckt kayread_decision VDD VSS SN SNR C1 C2 D DB SAE BAL_N STB PRE_N
X0 VDD PRE_N pre VDD sg13_lv_pmos w=0.3u l=0.13u pre_layout=0  ; XMPP coupling_inverters
X1 pre PRE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0  ; XMPN coupling_inverters
X2 armp1 pre VDD VDD sg13_lv_pmos w=0.6u l=0.13u pre_layout=0  ; XMR1P1 coupling_inverters
X3 armp1 armb arm VDD sg13_lv_pmos w=0.6u l=0.13u pre_layout=0  ; XMR1P2 coupling_inverters
X4 VSS pre arm VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0  ; XMR1N1 coupling_inverters
X5 arm armb VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0  ; XMR1N2 coupling_inverters
X6 VDD BAL_N armp2 VDD sg13_lv_pmos w=0.6u l=0.13u pre_layout=0  ; XMR2P1 coupling_inverters
X7 armb arm armp2 VDD sg13_lv_pmos w=0.6u l=0.13u pre_layout=0  ; XMR2P2 coupling_inverters
X8 armb BAL_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0  ; XMR2N1 coupling_inverters
X9 VSS arm armb VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0  ; XMR2N2 coupling_inverters
X10 VDD BAL_N gps VDD sg13_lv_pmos w=0.6u l=0.13u pre_layout=0  ; XMG1P1 coupling_inverters
X11 gj armb gps VDD sg13_lv_pmos w=0.6u l=0.13u pre_layout=0  ; XMG1P2 coupling_inverters
X12 gj BAL_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0  ; XMG1N1 coupling_inverters
X13 VSS armb gj VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0  ; XMG1N2 coupling_inverters
X14 gjb gj VDD VDD sg13_lv_pmos w=0.3u l=0.13u pre_layout=0  ; XMGJP coupling_inverters
X15 VSS gj gjb VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0  ; XMGJN coupling_inverters
X16 g2 gj g1 VSS sg13_lv_nmos w=3u l=0.13u pre_layout=0  ; XMGN coupling_inverters
X17 g1 gjb g2 VDD sg13_lv_pmos w=3u l=0.13u pre_layout=0  ; XMGP coupling_inverters
X18 c2 gjb c1 VDD sg13_lv_pmos w=3u l=0.13u pre_layout=0  ; XMCJ coupling_inverters
X19 stbn STB VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0  ; XMSP clocked_latch
.ends
