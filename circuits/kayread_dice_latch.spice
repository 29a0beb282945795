.subckt kayread_dice_latch VDD VSS D DB STB DOUT

* WRITE DEVICES
* Each write only pulls down. D high pulls X1 and X3 low, DB high pulls X0 and X2 low, so a squarer that
* has not decided (D and DB both low) writes nothing and the latch keeps its last bit at a rail.
* The strobe device sits at the node, so that with STB low no node sees the data devices.
XMW0 X0 STB W0 VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; the stack beats a 0.3 um PMOS at skew_sf
XMD0 W0 DB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMW1 X1 STB W1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMD1 W1 D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMW2 X2 STB W2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMD2 W2 DB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMW3 X3 STB W3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMD3 W3 D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* DICE CELL
XMP0 X0 X3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN0 X0 X1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP1 X1 X0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN1 X1 X2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP2 X2 X1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN2 X2 X3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP3 X3 X2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN3 X3 X0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* OUTPUT
XMOP DOUT X1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMON DOUT X1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends kayread_dice_latch
