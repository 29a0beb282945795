Trip read stand-in: sources in place of the read path, printing the figures as benches/trip_read.sp does
VDD vdd 0 1.2
VSTB stb 0 pwl(0 0 37n 0 37.1n 1.2 39.5n 1.2 39.6n 0)
VBAL bal_n 0 pwl(0 0 14.5n 0 14.6n 1.2)
VSN sn 0 0.6
VSNR snr 0 pwl(0 0.6 30n 0.6 31n 0.6021)
VC1 c1 0 pwl(0 0.8 20n 0.8 30n 0.8125)
VC2 c2 0 0.79
VA1 a1 0 0.55
VA2 a2 0 pwl(0 0.55 30n 0.55 31n 0.6375)
VD d 0 pwl(0 0 38n 0 38.1n 1.2)
VDB db 0 0.02
VDOUT dout 0 pwl(0 0 39n 0 39.1n 1.19)

.control
tran 100p 40n
let half = 0.5 * v(vdd)[0]
let diff = v(snr) - v(sn)
let coll = v(c1) - v(c2)
let latch_in = v(a2) - v(a1)

* INVERTERS RELEASED
meas tran t_release when v(bal_n)=$&half rise=1
meas tran coll_rel_v find coll at=$&t_release

* LATCH FIRES ON THE STB RISE
meas tran t_fire when v(stb)=$&half rise=1
meas tran latch_in_v find latch_in at=$&t_fire
meas tran coll_fire_v find coll at=$&t_fire
meas tran diff_v find diff at=$&t_fire

* LATCH OUTPUTS AT THE STB FALL
meas tran t_stb_fall when v(stb)=$&half fall=1
meas tran d_v find v(d) at=$&t_stb_fall
meas tran db_v find v(db) at=$&t_stb_fall
let output_high_v = (d_v + db_v + abs(d_v - db_v)) / 2

meas tran dout_v find v(dout) at=39.9n
echo "output_high_v = $&output_high_v"
.endc
.end
