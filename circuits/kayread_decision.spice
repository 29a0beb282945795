.subckt kayread_decision VDD VSS SN SNR C1 C2 D DB SAE BAL_N STB PRE_N

* HOLD PHASE
XMBP BAL BAL_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMBN BAL BAL_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* SENSE-NODE JOIN
* SN and SNR stay joined while BAL_N is low, through precharge and about 10 ns after it, so the pair's
* offset settles on the collectors with no signal. The join opens two gate delays after BAL_N rises, so the
* inverters are released before any signal reaches the collectors.
XMJD JD BAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMJDN JD BAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMJ SN JD SNR VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; a few kOhm against the 40 kOhm loads, little charge at release

* COUPLING
* The bottom plate sits on the collector, which drives it, and the top plate on the inverter input.
XCC1 G1 C1 cap_cmim w=8u l=8u  ; 107 fF, divider 0.87 on 15 fF of inverter, collector pole 6 ns in the join
XCC2 G2 C2 cap_cmim w=8u l=8u

* THRESHOLD-SET INVERTERS
* Both sit at their thresholds through every read, so their crowbar current is the chain's supply current
* (4.4 uA at slow, 13 uA at typical). At 1.5 um of L they gained about 100 but followed over 10 ns or more,
* which weighs the offset left at release above the later signal, so L is short.
XMI1P A1 G1 VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1  ; 15 fF of input with the NMOS
XMI1N A1 G1 F1 VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
XMF1 F1 SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; no current in power-down
XMI2P A2 G2 VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1
XMI2N A2 G2 F2 VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
XMF2 F2 SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* INPUT AND COLLECTOR JOINS
* G1 with G2, and C1 with C2, are joined from the BAL_N fall to the start of the next precharge. The hold
* switches close on the latch's rail-to-rail outputs and the collectors return from the last read's signal in
* that time, and the joins keep both off the stored difference. The pair's own equaliser then holds the
* collectors together through precharge, while each inverter settles to its own threshold, so that step does
* not reach them either. The pair's offset has the last 10 ns before release to build up again.
XMPP PRE PRE_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPN PRE PRE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ARM is set while BAL_N is high and cleared by precharge
XMR1P1 ARMP1 PRE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMR1P2 ARM ARMB ARMP1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMR1N1 ARM PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR1N2 ARM ARMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR2P1 ARMP2 BAL_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMR2P2 ARMB ARM ARMP2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMR2N1 ARMB BAL_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR2N2 ARMB ARM VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* GJ = BAL and ARM
XMG1P1 GPS BAL_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMG1P2 GJ ARMB GPS VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMG1N1 GJ BAL_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMG1N2 GJ ARMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMGJP GJB GJ VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMGJN GJB GJ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

XMGN G1 GJ G2 VSS sg13_lv_nmos w=3u l=0.13u ng=1  ; clears the kick of the hold switches within a few ns at slow
XMGP G1 GJB G2 VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMCJ C1 GJB C2 VDD sg13_lv_pmos w=3u l=0.13u ng=1  ; PMOS alone, since the collectors sit 0.16 V under VDD

* Complementary and of one size, so the charge that each side takes at release is common mode. At 0.3 um
* they hold the inputs through 1 MOhm or more at slow, where both sit near their thresholds.
XMH1P G1 BAL_N A1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMH1N G1 BAL A1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMH2P G2 BAL_N A2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMH2N G2 BAL A2 VSS sg13_lv_nmos w=1u l=0.13u ng=1

* CLOCKED LATCH
* A cross-coupled inverter pair on the inverter outputs, powered by STB. It regenerates from the amplified
* differential where it stands, so no separate latch input on these high-impedance nodes is kicked.
XMSP STBN STB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSN STBN STB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMLH HL STBN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMLF FL STB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMLP1 A1 A2 HL VDD sg13_lv_pmos w=3u l=0.25u ng=1  ; gm against about 15 fF of drawn wiring on each output
XMLN1 A1 A2 FL VSS sg13_lv_nmos w=3u l=0.25u ng=1
XMLP2 A2 A1 HL VDD sg13_lv_pmos w=3u l=0.25u ng=1
XMLN2 A2 A1 FL VSS sg13_lv_nmos w=3u l=0.25u ng=1

* D AND DB
* Each NOR is enabled a little after the latch and switches well below the inverters' level, so neither
* output rises before its side has regenerated. Both stay low while STB is low and write nothing.
XMSXP STBX STBN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSXN STBX STBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSDP STBD STBX VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMSDN STBD STBX VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

XMDP1 DPS STBD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMDP2 D A1 DPS VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMDN1 D A1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMDN2 D STBD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

XMBP1 BPS STBD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMBP2 DB A2 BPS VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMBN1 DB A2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMBN2 DB STBD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends kayread_decision
