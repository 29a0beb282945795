.subckt kayread_squarer VDD VSS C1 C2 D DB ISQ SAE PRE_N

* BIAS MASTER
XMQ ISQ ISQ VSS VSS sg13_lv_nmos w=1u l=1u ng=1  ; 1 uA from ISQ

* INPUT PAIR
* C2 drives the diode side, so the mirror holds the C2 branch at the midpoint bias and O is the C1 inverter.
* W/L 8 leaves the inputs 0.1 V of drain at slow, just saturated. The long W/L 0.5 inputs kept more headroom
* but had a third of the gm, and O then took 7 ns to follow the collectors.
XM1 O C1 S VSS sg13_lv_nmos w=8u l=1u ng=2  ; 8 um2 for matching
XM2 P C2 S VSS sg13_lv_nmos w=8u l=1u ng=2
XMT S ISQ ST VSS sg13_lv_nmos w=8u l=1u ng=2  ; about 11 uA at typical, ratio 8 plus the gain from its higher drain voltage
XMTS ST SAE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* PMOS LOAD
* W/L 32 keeps the diode near weak inversion, so that at slow P sits 0.12 V above S (0.66 and 0.54 V).
* L of 0.5 um keeps O light. With L of 1 um and a large restorer, O lagged the collectors by 20 ns.
XMPD P P VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2
XMPM O P VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2
* Long L, because at fast and 125 C a short device leaks 80 nA into O while off, 1.7 mV against P.
XMPU O SAE VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1  ; idle high

* BALANCE DURING PRECHARGE
* O is joined to the diode node while the collectors are equalised, so each read starts at the threshold.
* Left at its idle level, O needed more than the whole read to cross a small differential, and the
* trip moved by 3 mV at the bases toward a programmed read.
XMEQO O PRE_N P VDD sg13_lv_pmos w=1u l=0.13u ng=1

* RESTORER
* O swings between S and VDD, and S reaches 0.86 V at fast, so a plain inverter cannot follow O.
* Both gain stages below copy a replica branch whose gate sits at P, so each one is balanced exactly
* when O equals P. A sink ratioed from ISQ left the trip 55 mV above P at slow, and a plain inverter
* after R switched 20 mV away from it, each about 1 mV at the bases.
XMRQ Q P VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2  ; half of one load, 2.8 uA
XMRQN Q Q RQ VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMRQS RQ SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

XMR R O VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMRS R Q RS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMRSS RS SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRZ R SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; idle low

XMGP G P VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2  ; same current as the replica
XMGN G R GS VSS sg13_lv_nmos w=4u l=0.5u ng=1  ; replica's size, so G is balanced when R equals Q
XMGS GS SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMGU G SAE VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1  ; idle high, long L as for O

XMIP SAEB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIN SAEB SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* OUTPUT INVERTERS
XMHP H G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMHN H G VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBP DB H VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMBN DB H VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDP D DB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMDN D DB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* WIRING
CWO O VSS 2f  ; wire estimate, lost once drawn
CWD D VSS 3f  ; wire estimate, lost once drawn
CWDB DB VSS 3f  ; wire estimate, lost once drawn
.ends kayread_squarer
