Trip read stand-in: sources in place of the read path, printing the figures as benches/trip_read.sp does
* A history read that gives 0 from 2 ns, then the probe read that gives 1 from 42 ns. The history read's
* collector and latch figures differ from the probe's, so a figure taken in the wrong read shows.
VDD vdd 0 1.2
VSTB stb 0 pwl(0 0 37n 0 37.1n 1.2 39.5n 1.2 39.6n 0 77n 0 77.1n 1.2 79.5n 1.2 79.6n 0)
VBAL bal_n 0 pwl(0 0 14.5n 0 14.6n 1.2 39.5n 1.2 39.6n 0 54.5n 0 54.6n 1.2 79.5n 1.2 79.6n 0)
VSN sn 0 0.6
VSNR snr 0 pwl(0 0.6 30n 0.6 31n 0.5985 41n 0.5985 42n 0.6 70n 0.6 71n 0.6021)
VC1 c1 0 pwl(0 0.805 20n 0.805 30n 0.785 41n 0.785 42n 0.8 60n 0.8 70n 0.8125)
VC2 c2 0 0.79
VA1 a1 0 0.55
VA2 a2 0 pwl(0 0.55 30n 0.55 31n 0.4625 41n 0.4625 42n 0.55 70n 0.55 71n 0.6375)
VD d 0 pwl(0 0 78n 0 78.1n 1.2)
VDB db 0 pwl(0 0.02 38n 0.02 38.1n 1.2 41n 1.2 41.1n 0.02)
VDOUT dout 0 pwl(0 0.01 79n 0.01 79.1n 1.19)

.control
tran 100p 80n
let half = 0.5 * v(vdd)[0]
let diff = v(snr) - v(sn)
let coll = v(c1) - v(c2)
let latch_in = v(a2) - v(a1)

* HISTORY READ AT ITS ACCESS TIME
meas tran dout_hist_v find v(dout) at=39.9n

* PROBE READ: INVERTERS RELEASED
meas tran t_release when v(bal_n)=$&half rise=1 td=42n
meas tran coll_rel_v find coll at=$&t_release

* LATCH FIRES ON THE STB RISE
meas tran t_fire when v(stb)=$&half rise=1 td=42n
meas tran latch_in_v find latch_in at=$&t_fire
meas tran coll_fire_v find coll at=$&t_fire
meas tran diff_v find diff at=$&t_fire

* LATCH OUTPUTS AT THE STB FALL
meas tran t_stb_fall when v(stb)=$&half fall=1 td=42n
meas tran d_v find v(d) at=$&t_stb_fall
meas tran db_v find v(db) at=$&t_stb_fall
let output_high_v = (d_v + db_v + abs(d_v - db_v)) / 2

meas tran dout_v find v(dout) at=79.9n
echo "output_high_v = $&output_high_v"
.endc
.end
