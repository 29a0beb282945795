.subckt kayread_reference VDD VSS BLREF

* REFERENCE CELL
XMACC BLREF VDD RC VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; same as the bitline access device
XRREF RC VSS VSS rhigh w=0.5u l=148.2u b=0 ; 480 kOhm at typical, 286 to 698 kOhm over corners
XCCELL RC VSS cap_cmim w=2.6u l=2.6u ; 10 fF of the selected antifuse

* DUMMY BITLINE
* The dummy is a copy of the bitline's metal, not a MIM. A MIM moves with its own corner while the bitline's wire
* does not, so BLREF would gain or lose against BL with the capacitor corner and move the trip.
CDBL BLREF VSS 313f ; wire estimate of the drawn dummy; 313 fF because the rhigh adds 7 fF

* UNSELECTED CELLS
XMDUM1 BLREF VSS FLOAT1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; sources left open, so the drains add capacitance but no leakage
XMDUM2 BLREF VSS FLOAT2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM3 BLREF VSS FLOAT3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM4 BLREF VSS FLOAT4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM5 BLREF VSS FLOAT5 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM6 BLREF VSS FLOAT6 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM7 BLREF VSS FLOAT7 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM8 BLREF VSS FLOAT8 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM9 BLREF VSS FLOAT9 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM10 BLREF VSS FLOAT10 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM11 BLREF VSS FLOAT11 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM12 BLREF VSS FLOAT12 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM13 BLREF VSS FLOAT13 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM14 BLREF VSS FLOAT14 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM15 BLREF VSS FLOAT15 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM16 BLREF VSS FLOAT16 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM17 BLREF VSS FLOAT17 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM18 BLREF VSS FLOAT18 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM19 BLREF VSS FLOAT19 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM20 BLREF VSS FLOAT20 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM21 BLREF VSS FLOAT21 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM22 BLREF VSS FLOAT22 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM23 BLREF VSS FLOAT23 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM24 BLREF VSS FLOAT24 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM25 BLREF VSS FLOAT25 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM26 BLREF VSS FLOAT26 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM27 BLREF VSS FLOAT27 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM28 BLREF VSS FLOAT28 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM29 BLREF VSS FLOAT29 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM30 BLREF VSS FLOAT30 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM31 BLREF VSS FLOAT31 VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends kayread_reference
