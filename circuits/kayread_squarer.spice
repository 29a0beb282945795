.subckt kayread_squarer VDD VSS C1 C2 D DB ISQ SAE PRE_N

* BIAS MASTER
XMQ ISQ ISQ VSS VSS sg13_lv_nmos w=1u l=1u ng=1  ; 1 uA from ISQ

* INPUT PAIR
* C2 drives the diode side, so the mirror holds the C2 branch at the midpoint bias and O is the C1 inverter.
XM1 O C1 S VSS sg13_lv_nmos w=4u l=4u ng=1  ; 16 um2 for matching, W/L 1 keeps S 0.45 V under VDD at slow
XM2 P C2 S VSS sg13_lv_nmos w=4u l=4u ng=1
* Small gate area, so that the tail's kick at SAE edges barely moves the ISQ line.
XMT S ISQ ST VSS sg13_lv_nmos w=8u l=1u ng=2  ; about 11 uA at typical, ratio 8 plus the gain from its higher drain voltage
XMTS ST SAE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* PMOS LOAD
* W/L 16, because at slow the diode must leave P above S with only 0.45 V between S and VDD.
XMPD P P VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMPM O P VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMPU O SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; idle high

* BALANCE DURING PRECHARGE
* O is joined to the diode node while the collectors are equalised, so each read starts at the threshold.
* Left at its idle level, O needed more than the whole read to cross a small differential, and the
* trip moved by 3 mV at the bases toward a programmed read.
XMEQO O PRE_N P VDD sg13_lv_pmos w=1u l=0.13u ng=1

* RESTORER
* O swings between S and VDD, and S reaches 0.9 V at fast, so a plain inverter cannot follow O.
XMR R O VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1  ; load's L, so it trips near P
XMRS R ISQ RS VSS sg13_lv_nmos w=1.5u l=1u ng=1  ; 1.5 uA, ratio 1.5
XMRSS RS SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRZ R SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; idle low
XMIP SAEB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIN SAEB SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* OUTPUT INVERTERS
XMBP DB R VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMBN DB R VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDP D DB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMDN D DB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* WIRING
CWO O VSS 2f  ; wire estimate, lost once drawn
CWD D VSS 3f  ; wire estimate, lost once drawn
CWDB DB VSS 3f  ; wire estimate, lost once drawn
.ends kayread_squarer
