Kayread model run: settled fraction of a read after one of the opposite state, held selected to 192 ns
* The model bench puts the corner, the cells, rfirst, rsecond and rnb in front.
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VBEN vben 0 {vdd}
XIB vben 0 ibias kayread_ibias_source

* CONTROLS ON THE SEQUENCER'S TIMING, THROUGH THE KIT'S BUFFERS
* read of cell 0 from 2 ns; read of cell 1 from 42 ns, strobed at 77 ns and held selected to 192 ns
VEN en_in 0 {vdd}
VPRE pre_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 4.5n 0 4.6n {vdd} 42n {vdd} 42.1n 0 44.5n 0 44.6n {vdd})
VSEL sel_in 0 pwl(0 0 2n 0 2.1n {vdd})
VWL0 wl0_in 0 pwl(0 0 2n 0 2.1n {vdd} 42n {vdd} 42.1n 0)
VWL1 wl1_in 0 pwl(0 0 42n 0 42.1n {vdd})
VSTB stb_in 0 pwl(0 0 37n 0 37.1n {vdd} 39.5n {vdd} 39.6n 0 77n 0 77.1n {vdd} 79.5n {vdd} 79.6n 0)
VBAL bal_in 0 pwl(0 0 14.5n 0 14.6n {vdd} 39.5n {vdd} 39.6n 0 54.5n 0 54.6n {vdd})
XCTL vddd 0 en_in pre_in sel_in en_in stb_in bal_in wl0_in en pre_n sel sae stb bal_n wl0 kayread_control_buffers
XBW1 wl1 wl1_in vddd 0 sg13g2_buf_2
XBOFF wloff 0 vddd 0 sg13g2_buf_2

XDUT vdd 0 bl ibias en pre_n sel sae stb bal_n dout kayread_read_path
* The join latch is bistable with BAL_N and PRE_N both idle, as at the operating point, which was found with it
* balanced and half on. Its state there is set.
.ic v(xdut.xcore.xdec.arm)=0
XBL bl 0 wl0 wl1 wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff kayread_bitline r0={rfirst} r1={rsecond}
+ r2={rnb} r3={rnb} r4={rnb} r5={rnb} r6={rnb} r7={rnb} r8={rnb} r9={rnb} r10={rnb} r11={rnb} r12={rnb} r13={rnb} r14={rnb} r15={rnb} r16={rnb} r17={rnb} r18={rnb} r19={rnb} r20={rnb} r21={rnb} r22={rnb} r23={rnb} r24={rnb} r25={rnb} r26={rnb} r27={rnb} r28={rnb} r29={rnb} r30={rnb} r31={rnb}
CDOUT dout 0 5f

* As the trip reads. At fast the extracted pair stopped the 1e-4 run on a timestep too small.
.option reltol=1e-3

* OFFSET TEST CURRENT, OFF IN THE FIRST RUN
IOFS1 xdut.xcore.c1 0 0
IOFS2 0 xdut.xcore.c2 0

.control
* A static differential current into the collectors stands in for a stored offset. The second run's change
* at the latch firing, over that offset at the first read's strobe, is what the joins leave of it.
let offset_ua = 0.02
save v(vdd) v(bal_n) v(stb) v(xdut.xcore.sn) v(xdut.xcore.snr) v(xdut.xcore.c1) v(xdut.xcore.c2) v(dout)
save v(xdut.xcore.xdec.g1) v(xdut.xcore.xdec.g2) v(xdut.xcore.xdec.a1) v(xdut.xcore.xdec.a2)
tran 500p 192n
let half = 0.5 * v(vdd)[0]
let base_mv = 1000 * (v(xdut.xcore.snr) - v(xdut.xcore.sn))
let coll_mv = 1000 * (v(xdut.xcore.c1) - v(xdut.xcore.c2))
let coupled_mv = 1000 * (v(xdut.xcore.xdec.g1) - v(xdut.xcore.xdec.g2))
let latch_mv = 1000 * (v(xdut.xcore.xdec.a2) - v(xdut.xcore.xdec.a1))

* SECOND READ, RELEASE AND FIRING
meas tran t_release when v(bal_n)=$&half rise=1 td=42n
meas tran coll_rel_mv find coll_mv at=$&t_release
meas tran coupled_rel_mv find coupled_mv at=$&t_release
meas tran latch_rel_mv find latch_mv at=$&t_release
meas tran t_fire when v(stb)=$&half rise=1 td=42n
meas tran coll_fire_abs_mv find coll_mv at=$&t_fire
meas tran coupled_fire_mv find coupled_mv at=$&t_fire
meas tran latch_in_mv find latch_mv at=$&t_fire
meas tran diff_fire_mv find base_mv at=$&t_fire
meas tran diff_held_mv find base_mv at=192n
meas tran coll_held_mv find coll_mv at=192n
meas tran coll_before_mv find coll_mv at=36.9n
let coll_fire_mv = coll_fire_abs_mv - coll_rel_mv
let coll_final_mv = coll_held_mv - coll_rel_mv
let base_fire_settled_pct = 100 * diff_fire_mv / diff_held_mv
let coll_fire_settled_pct = 100 * coll_fire_mv / coll_final_mv
let coupling_divider = (coupled_fire_mv - coupled_rel_mv) / coll_fire_mv
let chain_gain = (latch_in_mv - latch_rel_mv) / coll_fire_mv
meas tran dout_v find v(dout) at=80n
echo "coll_fire_mv = $&coll_fire_mv"
echo "base_fire_settled_pct = $&base_fire_settled_pct"
echo "coll_fire_settled_pct = $&coll_fire_settled_pct"
echo "coupling_divider = $&coupling_divider"
echo "chain_gain = $&chain_gain"

* STORED OFFSET
* Figures of the first run are carried into the second as variables, since its vectors stay in their plot.
set first_fire = "$&coll_fire_mv"
set first_before = "$&coll_before_mv"
set first_half = "$&half"
alter iofs1 = $&offset_ua * 1e-6
alter iofs2 = $&offset_ua * 1e-6
tran 500p 80n
let coll_mv = 1000 * (v(xdut.xcore.c1) - v(xdut.xcore.c2))
meas tran t_release when v(bal_n)=$first_half rise=1 td=42n
meas tran offset_rel_mv find coll_mv at=$&t_release
meas tran t_fire when v(stb)=$first_half rise=1 td=42n
meas tran offset_fire_mv find coll_mv at=$&t_fire
meas tran offset_before_mv find coll_mv at=36.9n
let residual_pct = 100 * ((offset_fire_mv - offset_rel_mv) - $first_fire) / (offset_before_mv - $first_before)
echo "residual_pct = $&residual_pct"
.endc
.end
