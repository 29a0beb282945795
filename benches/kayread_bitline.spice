.subckt kayread_bitline BL VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31
+ params: r0=50k r1=50k r2=50k r3=50k r4=50k r5=50k r6=50k r7=50k
+ r8=50k r9=50k r10=50k r11=50k r12=50k r13=50k r14=50k r15=50k
+ r16=50k r17=50k r18=50k r19=50k r20=50k r21=50k r22=50k r23=50k
+ r24=50k r25=50k r26=50k r27=50k r28=50k r29=50k r30=50k r31=50k
+ hot_open_from=32

* Cells from hot_open_from up are opened above 27 C, so one deck can keep unselected cells programmed
* when cold, where their leakage works against the read, and open when hot, where it would help it.

XMACC0 BL WL0 CELL0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE0 CELL0 VSS r={0 >= hot_open_from && temper > 27 ? 1G : r0}
CFUSE0 CELL0 VSS 10f
CBL0 BL VSS 10f

XMACC1 BL WL1 CELL1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE1 CELL1 VSS r={1 >= hot_open_from && temper > 27 ? 1G : r1}
CFUSE1 CELL1 VSS 10f
CBL1 BL VSS 10f

XMACC2 BL WL2 CELL2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE2 CELL2 VSS r={2 >= hot_open_from && temper > 27 ? 1G : r2}
CFUSE2 CELL2 VSS 10f
CBL2 BL VSS 10f

XMACC3 BL WL3 CELL3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE3 CELL3 VSS r={3 >= hot_open_from && temper > 27 ? 1G : r3}
CFUSE3 CELL3 VSS 10f
CBL3 BL VSS 10f

XMACC4 BL WL4 CELL4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE4 CELL4 VSS r={4 >= hot_open_from && temper > 27 ? 1G : r4}
CFUSE4 CELL4 VSS 10f
CBL4 BL VSS 10f

XMACC5 BL WL5 CELL5 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE5 CELL5 VSS r={5 >= hot_open_from && temper > 27 ? 1G : r5}
CFUSE5 CELL5 VSS 10f
CBL5 BL VSS 10f

XMACC6 BL WL6 CELL6 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE6 CELL6 VSS r={6 >= hot_open_from && temper > 27 ? 1G : r6}
CFUSE6 CELL6 VSS 10f
CBL6 BL VSS 10f

XMACC7 BL WL7 CELL7 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE7 CELL7 VSS r={7 >= hot_open_from && temper > 27 ? 1G : r7}
CFUSE7 CELL7 VSS 10f
CBL7 BL VSS 10f

XMACC8 BL WL8 CELL8 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE8 CELL8 VSS r={8 >= hot_open_from && temper > 27 ? 1G : r8}
CFUSE8 CELL8 VSS 10f
CBL8 BL VSS 10f

XMACC9 BL WL9 CELL9 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE9 CELL9 VSS r={9 >= hot_open_from && temper > 27 ? 1G : r9}
CFUSE9 CELL9 VSS 10f
CBL9 BL VSS 10f

XMACC10 BL WL10 CELL10 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE10 CELL10 VSS r={10 >= hot_open_from && temper > 27 ? 1G : r10}
CFUSE10 CELL10 VSS 10f
CBL10 BL VSS 10f

XMACC11 BL WL11 CELL11 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE11 CELL11 VSS r={11 >= hot_open_from && temper > 27 ? 1G : r11}
CFUSE11 CELL11 VSS 10f
CBL11 BL VSS 10f

XMACC12 BL WL12 CELL12 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE12 CELL12 VSS r={12 >= hot_open_from && temper > 27 ? 1G : r12}
CFUSE12 CELL12 VSS 10f
CBL12 BL VSS 10f

XMACC13 BL WL13 CELL13 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE13 CELL13 VSS r={13 >= hot_open_from && temper > 27 ? 1G : r13}
CFUSE13 CELL13 VSS 10f
CBL13 BL VSS 10f

XMACC14 BL WL14 CELL14 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE14 CELL14 VSS r={14 >= hot_open_from && temper > 27 ? 1G : r14}
CFUSE14 CELL14 VSS 10f
CBL14 BL VSS 10f

XMACC15 BL WL15 CELL15 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE15 CELL15 VSS r={15 >= hot_open_from && temper > 27 ? 1G : r15}
CFUSE15 CELL15 VSS 10f
CBL15 BL VSS 10f

XMACC16 BL WL16 CELL16 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE16 CELL16 VSS r={16 >= hot_open_from && temper > 27 ? 1G : r16}
CFUSE16 CELL16 VSS 10f
CBL16 BL VSS 10f

XMACC17 BL WL17 CELL17 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE17 CELL17 VSS r={17 >= hot_open_from && temper > 27 ? 1G : r17}
CFUSE17 CELL17 VSS 10f
CBL17 BL VSS 10f

XMACC18 BL WL18 CELL18 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE18 CELL18 VSS r={18 >= hot_open_from && temper > 27 ? 1G : r18}
CFUSE18 CELL18 VSS 10f
CBL18 BL VSS 10f

XMACC19 BL WL19 CELL19 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE19 CELL19 VSS r={19 >= hot_open_from && temper > 27 ? 1G : r19}
CFUSE19 CELL19 VSS 10f
CBL19 BL VSS 10f

XMACC20 BL WL20 CELL20 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE20 CELL20 VSS r={20 >= hot_open_from && temper > 27 ? 1G : r20}
CFUSE20 CELL20 VSS 10f
CBL20 BL VSS 10f

XMACC21 BL WL21 CELL21 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE21 CELL21 VSS r={21 >= hot_open_from && temper > 27 ? 1G : r21}
CFUSE21 CELL21 VSS 10f
CBL21 BL VSS 10f

XMACC22 BL WL22 CELL22 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE22 CELL22 VSS r={22 >= hot_open_from && temper > 27 ? 1G : r22}
CFUSE22 CELL22 VSS 10f
CBL22 BL VSS 10f

XMACC23 BL WL23 CELL23 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE23 CELL23 VSS r={23 >= hot_open_from && temper > 27 ? 1G : r23}
CFUSE23 CELL23 VSS 10f
CBL23 BL VSS 10f

XMACC24 BL WL24 CELL24 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE24 CELL24 VSS r={24 >= hot_open_from && temper > 27 ? 1G : r24}
CFUSE24 CELL24 VSS 10f
CBL24 BL VSS 10f

XMACC25 BL WL25 CELL25 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE25 CELL25 VSS r={25 >= hot_open_from && temper > 27 ? 1G : r25}
CFUSE25 CELL25 VSS 10f
CBL25 BL VSS 10f

XMACC26 BL WL26 CELL26 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE26 CELL26 VSS r={26 >= hot_open_from && temper > 27 ? 1G : r26}
CFUSE26 CELL26 VSS 10f
CBL26 BL VSS 10f

XMACC27 BL WL27 CELL27 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE27 CELL27 VSS r={27 >= hot_open_from && temper > 27 ? 1G : r27}
CFUSE27 CELL27 VSS 10f
CBL27 BL VSS 10f

XMACC28 BL WL28 CELL28 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE28 CELL28 VSS r={28 >= hot_open_from && temper > 27 ? 1G : r28}
CFUSE28 CELL28 VSS 10f
CBL28 BL VSS 10f

XMACC29 BL WL29 CELL29 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE29 CELL29 VSS r={29 >= hot_open_from && temper > 27 ? 1G : r29}
CFUSE29 CELL29 VSS 10f
CBL29 BL VSS 10f

XMACC30 BL WL30 CELL30 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE30 CELL30 VSS r={30 >= hot_open_from && temper > 27 ? 1G : r30}
CFUSE30 CELL30 VSS 10f
CBL30 BL VSS 10f

XMACC31 BL WL31 CELL31 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RFUSE31 CELL31 VSS r={31 >= hot_open_from && temper > 27 ? 1G : r31}
CFUSE31 CELL31 VSS 10f
CBL31 BL VSS 10f

.ends kayread_bitline
