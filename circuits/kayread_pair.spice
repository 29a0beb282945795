.subckt kayread_pair VDD VSS B1 B2 C1 C2 ITAIL SAE PRE_N

* COLLECTOR LOADS
XRC1 VDD C1 VSS rppd w=1u l=61u  ; 15.5 kOhm at 10 uA a side, for gm*Rc over 4.5 at 125 C (4.495 at 15 kOhm)
XRC2 VDD C2 VSS rppd w=1u l=61u

* PAIR
* Thirty-two single instances a side because the kit draws one 10% area spread per npn13G2 instance.
* Self-heating is off (selft=0). At 0.16 uA and 1 V a device heats by about 2 mK, and the thermal node only slows the solver.
XQ1_01 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_02 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_03 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_04 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_05 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_06 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_07 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_08 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_09 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_10 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_11 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_12 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_13 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_14 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_15 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_16 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_17 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_18 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_19 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_20 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_21 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_22 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_23 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_24 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_25 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_26 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_27 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_28 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_29 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_30 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_31 C1 B1 E VSS npn13G2 Nx=1 selft=0
XQ1_32 C1 B1 E VSS npn13G2 Nx=1 selft=0

XQ2_01 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_02 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_03 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_04 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_05 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_06 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_07 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_08 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_09 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_10 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_11 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_12 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_13 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_14 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_15 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_16 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_17 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_18 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_19 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_20 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_21 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_22 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_23 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_24 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_25 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_26 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_27 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_28 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_29 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_30 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_31 C2 B2 E VSS npn13G2 Nx=1 selft=0
XQ2_32 C2 B2 E VSS npn13G2 Nx=1 selft=0

* NEUTRALISATION
* Emitter tied to base, so each device is a bare base-collector capacitance to the opposite collector.
XN1_01 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_02 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_03 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_04 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_05 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_06 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_07 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_08 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_09 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_10 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_11 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_12 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_13 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_14 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_15 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_16 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_17 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_18 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_19 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_20 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_21 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_22 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_23 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_24 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_25 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_26 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_27 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_28 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_29 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_30 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_31 C2 B1 B1 VSS npn13G2 Nx=1 selft=0
XN1_32 C2 B1 B1 VSS npn13G2 Nx=1 selft=0

XN2_01 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_02 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_03 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_04 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_05 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_06 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_07 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_08 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_09 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_10 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_11 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_12 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_13 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_14 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_15 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_16 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_17 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_18 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_19 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_20 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_21 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_22 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_23 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_24 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_25 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_26 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_27 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_28 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_29 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_30 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_31 C1 B2 B2 VSS npn13G2 Nx=1 selft=0
XN2_32 C1 B2 B2 VSS npn13G2 Nx=1 selft=0

* TAIL
XMTM ITAIL ITAIL TM VSS sg13_lv_nmos w=1u l=0.5u ng=1  ; master, 1 uA in weak inversion
XMTMS TM VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  ; copies the tail switch drop
* Ratio 13 for 20 uA, because the tail runs at 0.3 to 0.8 V of drain against the master's 0.2 V and this
* kit's NMOS gains 10% of current per 0.2 V even at long L. The excess grows with temperature, as gm*Rc needs.
* Twice the planned current on half the load keeps the gain and halves the collector pole, which at
* 10 uA and 30 kOhm left the collectors at 46% of their final differential at STB at slow.
* The gate area is kept small, so that the switch edge at T kicks the ITAIL line as little as possible.
XMT E ITAIL T VSS sg13_lv_nmos w=13u l=0.5u ng=4  ; 20 uA at typical
XMTS T SAE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4  ; tail switch, 1 mV drop at 20 uA
* The tail gate stays on its bias line. Switching it would move its whole gate charge every read.

* COLLECTOR EQUALISER
* The collectors keep the last decision through the deselect gap, and with about 0.3 pF on 15 kOhm they need
* half a read to forget it. Joining them during precharge starts every read from balance.
XMEQC C1 PRE_N C2 VDD sg13_lv_pmos w=2u l=0.13u ng=1  ; 1.5 kOhm, 0.3 V settled in 2.5 ns

* EMITTER KEEPER
* Holds the pair at 1 to 2% of its current while SAE is low. With the emitter left floating, the 64 base-emitter
* junctions must be recharged by up to 0.75 V at slow when SAE rises, which takes the whole read and pulls
* the bases down by 70 mV. The keeper is off in power-down because ITAIL is.
XMK E ITAIL VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1  ; about 0.15 uA
.ends kayread_pair
