.subckt kayread_squarer VDD VSS C1 C2 D DB ISQ SAE BAL_N

* BIAS MASTER
XMQ ISQ ISQ VSS VSS sg13_lv_nmos w=1u l=1u ng=1  ; 1 uA from ISQ

* INPUT PAIR
* W/L 8 leaves the inputs 0.1 V of drain at slow, just saturated.
XM1 O C1 S VSS sg13_lv_nmos w=8u l=1u ng=2  ; 8 um2 for matching
XM2 P C2 S VSS sg13_lv_nmos w=8u l=1u ng=2
XMT S ISQ ST VSS sg13_lv_nmos w=8u l=1u ng=2  ; about 11 uA at typical, ratio 8 plus the gain from its higher drain voltage
XMTS ST SAE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* PMOS LOAD
* Both loads take their gate from L, which is joined to O and P while held and keeps its level on the load
* gates once released. O and P are then alike, high-impedance outputs of one differential stage, and the
* release puts the same charge on each, which the stages behind reject as common mode.
* W/L 32 keeps the held loads near weak inversion, so that at slow O and P sit 0.12 V above S (0.66 and 0.54 V).
XMPD P L VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2
XMPM O L VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2
* Long L, because at fast and 125 C a short device leaks 80 nA into O while off, 1.7 mV against P.
XMPU O SAE VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1  ; idle high
XMPUP P SAE VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1  ; idle high, as O, so both sides load alike
XMPUL L SAE VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1  ; idle high, so the loads are off

* THRESHOLD-SET INVERTERS
* The replica's gate sits at P and XMR's at O, so the R stage takes O - P and rejects the common mode of
* the release. The G stage copies the replica from L, so it is balanced exactly when R
* equals Q. Devices four times the area halved their offset but made the 1 mV decision at fast 5.4 ns, so
* they stay short.
XMRQ Q P VDD VDD sg13_lv_pmos w=4u l=0.25u ng=1  ; replica, W/L 16 as half of one load, about 3 uA
XMRQN Q Q RQ VSS sg13_lv_nmos w=2u l=0.25u ng=1
XMRQS RQ SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

XMR R O VDD VDD sg13_lv_pmos w=4u l=0.25u ng=1
XMRS R Q RS VSS sg13_lv_nmos w=2u l=0.25u ng=1
XMRSS RS SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRZ R SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; idle low

XMGP G L VDD VDD sg13_lv_pmos w=4u l=0.25u ng=1  ; replica's size, from L, because P moves once released
XMGN G R GS VSS sg13_lv_nmos w=2u l=0.25u ng=1  ; replica's size, so G is balanced when R equals Q
XMGS GS SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMGU G SAE VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1  ; idle high, long L as for O

XMIP SAEB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIN SAEB SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* BALANCE UNTIL THE PAIR HAS SETTLED
* While sensing, O and P are held at L, R and G at the replica node Q, and H at its own threshold, until BAL_N
* rises 2.5 ns before STB. Each stage then starts from its threshold and sees only the collector
* differential of the last few nanoseconds, so neither the early bitline transient nor the previous read
* reaches the decision.
XMBIP BAL BAL_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMBIN BAL BAL_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEQOP O BAL_N L VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; 0.5 um, so the held O - P follows the collectors a little
XMEQON O BAL L VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEQPP P BAL_N L VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; as XMEQOP, so O and P take the same charge
XMEQPN P BAL L VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* Q passes the net charge of these switches on to R as an offset. PMOS twice the width of the NMOS leaves
* R and Q near balance at release at fast and skew_fs, where the 1 mV decision is slowest.
XMEQRP R BAL_N Q VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMEQRN R BAL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEQGP G BAL_N Q VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMEQGN G BAL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* OUTPUT INVERTERS
* H is coupled to G through a MIM and shorted to its own input while held, so it starts at its own
* threshold whatever the level of Q. K switches well above that threshold, so it rests high while held and
* the release kick on H cannot reach it. Long L keeps the crowbar current of both to a microamp or two
* through the 30 ns of balance in every read.
XCAC X G cap_cmim w=3.6u l=3.6u  ; 19 fF against 7 fF of gate, top plate on the high-impedance side
XMEQHP H BAL_N X VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEQHN H BAL X VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMXU X SAE VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1  ; idle high, so H cannot rest at its threshold in power-down
XMHP H X VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XMHN H X VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XMKP K H VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XMKN K H VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1

* D AND DB
* Both are held low while balanced. Each NOR switches well below the level at which H and K are held, so
* neither output rises before H and K have left that level.
XMDP1 DPA BAL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; narrow, since one of the pair leaks at full drain voltage in power-down
XMDP2 D K DPA VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMDN1 D K VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMDN2 D BAL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

XMBP1 DBPA BAL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMBP2 DB H DBPA VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMBN1 DB H VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMBN2 DB BAL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends kayread_squarer
