* The decision block as Magic extracts it from its layout. The comment after each device names the schematic
* instance that it stands for and the group of that instance.
.subckt kayread_decision VDD VSS SN SNR C1 C2 D DB SAE BAL_N STB
X0 D a1 dps VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMDP2 clocked_latch
X1 VDD stbn hl VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0  ; XMLH clocked_latch
X2 VSS a1 D VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMDN1 clocked_latch
X3 g1 C1 cap_cmim l=8u w=8u  ; XCC1 coupling_inverters
X4 hl a1 a2 VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.25u pre_layout=0  ; XMLP2 clocked_latch
X5 VSS stbd DB VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0  ; XMBN2 clocked_latch
X6 a1 g1 f1 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0  ; XMI1N coupling_inverters
X7 a1 a2 fl VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.25u pre_layout=0  ; XMLN1 clocked_latch
X8 VSS SAE f2 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMF2 coupling_inverters
X9 VDD g2 a2 VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.3u pre_layout=0  ; XMI2P coupling_inverters
X10 DB a2 VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMBN1 clocked_latch
X11 g2 BAL_N a2 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMH2P coupling_inverters
X12 g2 C2 cap_cmim l=8u w=8u  ; XCC2 coupling_inverters
X13 VDD stbx stbd VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0  ; XMSDP clocked_latch
X14 D stbd VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0  ; XMDN2 clocked_latch
X15 VSS STB fl VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMLF clocked_latch
X16 a1 g1 VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.3u pre_layout=0  ; XMI1P coupling_inverters
X17 a1 BAL_N g1 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMH1P coupling_inverters
X18 f1 SAE VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMF1 coupling_inverters
X19 jd bal VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0  ; XMJDN coupling_inverters
X20 VSS stbx stbd VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0  ; XMSDN clocked_latch
X21 bps a2 DB VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMBP2 clocked_latch
X22 g2 bal a2 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMH2N coupling_inverters
X23 VDD stbd bps VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMBP1 clocked_latch
X24 fl a1 a2 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.25u pre_layout=0  ; XMLN2 clocked_latch
X25 bal BAL_N VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0  ; XMBP coupling_inverters
X26 f2 g2 a2 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0  ; XMI2N coupling_inverters
X27 jd bal VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0  ; XMJD coupling_inverters
X28 a1 bal g1 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMH1N coupling_inverters
X29 dps stbd VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMDP1 clocked_latch
X30 VSS stbn stbx VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0  ; XMSXN clocked_latch
X31 a1 a2 hl VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.25u pre_layout=0  ; XMLP1 clocked_latch
X32 bal BAL_N VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0  ; XMBN coupling_inverters
X33 stbn STB VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0  ; XMSP clocked_latch
X34 stbn STB VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0  ; XMSN clocked_latch
X35 SNR jd SN VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0  ; XMJ coupling_inverters
X36 VDD stbn stbx VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0  ; XMSXP clocked_latch
Cw0 BAL_N C1 1.95e-18
Cw1 BAL_N C2 1.95e-18
Cw2 BAL_N SAE 2.89322e-15
Cw3 BAL_N SN 3.075e-17
.ends
