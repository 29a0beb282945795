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
VBAL bal_in 0 pwl(0 0 34.5n 0 34.6n {vdd} 42n {vdd} 42.1n 0 74.5n 0 74.6n {vdd})
XCTL vddd 0 en_in pre_in sel_in en_in stb_in bal_in wl0_in en pre_n sel sae stb bal_n wl0 kayread_control_buffers
XBW1 wl1 wl1_in vddd 0 sg13g2_buf_2
XBOFF wloff 0 vddd 0 sg13g2_buf_2

XDUT vdd 0 bl ibias en pre_n sel sae stb bal_n dout kayread_read_path
XBL bl 0 wl0 wl1 wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff kayread_bitline r0={rfirst} r1={rsecond}
+ r2={rnb} r3={rnb} r4={rnb} r5={rnb} r6={rnb} r7={rnb} r8={rnb} r9={rnb} r10={rnb} r11={rnb} r12={rnb} r13={rnb} r14={rnb} r15={rnb} r16={rnb} r17={rnb} r18={rnb} r19={rnb} r20={rnb} r21={rnb} r22={rnb} r23={rnb} r24={rnb} r25={rnb} r26={rnb} r27={rnb} r28={rnb} r29={rnb} r30={rnb} r31={rnb}
CDOUT dout 0 5f

.control
save v(vdd) v(bal_n) v(xdut.xcore.sn) v(xdut.xcore.snr) v(xdut.xcore.c1) v(xdut.xcore.c2)
tran 100p 192n
let half = 0.5 * v(vdd)[0]
let base_mv = 1000 * (v(xdut.xcore.snr) - v(xdut.xcore.sn))
let coll_mv = 1000 * (v(xdut.xcore.c1) - v(xdut.xcore.c2))

* BASES AT STB
meas tran diff_stb_mv find base_mv at=77n
meas tran diff_held_mv find base_mv at=192n
let base_stb_settled_pct = 100 * diff_stb_mv / diff_held_mv

* COLLECTORS AT THE SECOND READ'S RELEASE
meas tran t_release when v(bal_n)=$&half rise=1 td=42n
meas tran coll_rel_mv find coll_mv at=$&t_release
meas tran coll_held_mv find coll_mv at=192n
let coll_release_settled_pct = 100 * coll_rel_mv / coll_held_mv

echo "base_stb_settled_pct = $&base_stb_settled_pct"
echo "coll_release_settled_pct = $&coll_release_settled_pct"
.endc
.end
