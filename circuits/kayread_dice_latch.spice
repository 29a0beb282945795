.subckt kayread_dice_latch VDD VSS D DB STB DOUT

* WRITE DEVICES
* X0 and X2 take D, X1 and X3 take DB. The low side of each write does the flip, so NMOS pass devices suffice.
XMW0 X0 STB D VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; beats a 0.3 um PMOS at skew_sf
XMW1 X1 STB DB VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMW2 X2 STB D VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMW3 X3 STB DB VSS sg13_lv_nmos w=1u l=0.13u ng=1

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
