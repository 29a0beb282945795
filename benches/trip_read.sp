Kayread trip read: a read of cell 0 straight after a read of cell 1, on the sequencer's back-to-back timing
* Included by the trip search, which puts the corner, the cells and rcell, rhist and rnb in front.

VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VBEN vben 0 {vdd}
XIB vben 0 ibias kayread_ibias_source

* CONTROLS THROUGH THE KIT'S BUFFERS
* The history read of cell 1 starts at 2 ns and the probe read of cell 0 at 42 ns, with read_en held high.
* The operating point settles the bias with EN high, the sense nodes joined and the inverters held, as the
* sequencer leaves them between reads.
VEN en_in 0 {vdd}
VPRE pre_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 4.5n 0 4.6n {vdd} 42n {vdd} 42.1n 0 44.5n 0 44.6n {vdd})
VSEL sel_in 0 pwl(0 0 2n 0 2.1n {vdd})
VWL0 wl0_in 0 pwl(0 0 42n 0 42.1n {vdd})
VWL1 wl1_in 0 pwl(0 0 2n 0 2.1n {vdd} 42n {vdd} 42.1n 0)
VSTB stb_in 0 pwl(0 0 37n 0 37.1n {vdd} 39.5n {vdd} 39.6n 0 77n 0 77.1n {vdd} 79.5n {vdd} 79.6n 0)
VBAL bal_in 0 pwl(0 0 14.5n 0 14.6n {vdd} 39.5n {vdd} 39.6n 0 54.5n 0 54.6n {vdd} 79.5n {vdd} 79.6n 0)
XCTL vddd 0 en_in pre_in sel_in en_in stb_in bal_in wl0_in en pre_n sel sae stb bal_n wl0 kayread_control_buffers
XBW1 wl1 wl1_in vddd 0 sg13g2_buf_2
XBOFF wloff 0 vddd 0 sg13g2_buf_2

XDUT vdd 0 bl ibias en pre_n sel sae stb bal_n dout kayread_read_path
* The join latch is bistable with BAL_N and PRE_N both idle, as at the operating point, which was found with it
* balanced and half on. Its state there is set.
.ic v(xdut.xcore.xdec.arm)=0
XBL bl 0 wl0 wl1 wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff kayread_bitline r0={rcell}
+ r1={rhist} r2={rnb} r3={rnb} r4={rnb} r5={rnb} r6={rnb} r7={rnb} r8={rnb} r9={rnb} r10={rnb} r11={rnb} r12={rnb} r13={rnb} r14={rnb} r15={rnb} r16={rnb} r17={rnb} r18={rnb} r19={rnb} r20={rnb} r21={rnb} r22={rnb} r23={rnb} r24={rnb} r25={rnb} r26={rnb} r27={rnb} r28={rnb} r29={rnb} r30={rnb} r31={rnb}
CDOUT dout 0 5f

* A relative tolerance of 1e-3 and a 500 ps largest step. The 1e-3, 200 ps deck moved the trip by -0.008% on
* average against 1e-4 and 100 ps, in half the time; 500 ps then moved the collectors' zero at the same cells by
* -0.14% after a 10 MOhm read and +0.15% after a 50 kOhm read, in a fifth less time. The edges still get the
* small steps that they need.
.option reltol=1e-3

.control
save v(vdd) v(dout) v(stb) v(bal_n) v(xdut.xcore.sn) v(xdut.xcore.snr) v(xdut.xcore.c1) v(xdut.xcore.c2)
save v(xdut.xcore.xdec.a1) v(xdut.xcore.xdec.a2) v(xdut.xcore.d) v(xdut.xcore.db)
tran 500p 80n
let half = 0.5 * v(vdd)[0]
let diff = v(xdut.xcore.snr) - v(xdut.xcore.sn)
let coll = v(xdut.xcore.c1) - v(xdut.xcore.c2)
let latch_in = v(xdut.xcore.xdec.a2) - v(xdut.xcore.xdec.a1)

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
meas tran d_v find v(xdut.xcore.d) at=$&t_stb_fall
meas tran db_v find v(xdut.xcore.db) at=$&t_stb_fall
let output_high_v = (d_v + db_v + abs(d_v - db_v)) / 2

meas tran dout_v find v(dout) at=79.9n
echo "output_high_v = $&output_high_v"
.endc
.end
