Kayread DICE latch: write time of the opposite state, in both directions
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}

* DATA DRIVERS AT THE SQUARER'S OUTPUT SIZE
* The latch is written low at 1 ns, high at 6 ns and low again at 11 ns. D settles 2 ns before each strobe.
VDIN din_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 9n 0 9.1n {vdd})
RDIN din_src din 1k
VDBIN dbin_src 0 pwl(0 0 4n 0 4.1n {vdd} 9n {vdd} 9.1n 0)
RDBIN dbin_src dbin 1k
XDP d din vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XDN d din 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XDBP db dbin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XDBN db dbin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* STROBE THROUGH THE KIT'S BUFFER
VSTB stb_src 0 pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd} 8.5n {vdd} 8.6n 0 11n 0 11.1n {vdd} 13.5n {vdd} 13.6n 0)
RSTB stb_src stb_in 1k
XBSTB stb stb_in vdd 0 sg13g2_buf_2

XDUT vdd 0 d db stb dout kayread_dice_latch
CDOUT dout 0 5f

.control
save v(vdd) v(stb) v(dout)
tran 5p 15n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran rise_s trig v(stb) val=$&half rise=2 targ v(dout) val=$&half rise=1 td=5n
meas tran fall_s trig v(stb) val=$&half rise=3 targ v(dout) val=$&half fall=1 td=10n
if rise_s gt fall_s
  let write_s = rise_s
else
  let write_s = fall_s
end
let rise_ns = 1e9 * rise_s
let fall_ns = 1e9 * fall_s
let write_ns = 1e9 * write_s
echo "write_rise_ns = $&rise_ns"
echo "write_fall_ns = $&fall_ns"
echo "write_ns = $&write_ns"
.endc
.end
