Kayread squarer: decision after a collector step from the opposite state, and its threshold
.include benches/kayread_ibias_source.spice
.include circuits/kayread_dice_latch.spice

* The collectors come from sources through 15 kOhm, near the pair's 15.5 kOhm loads, at the pair's common level.
.param vcm={vdd - 0.15}
.param step=15m
.csparam vcm_c={vcm}
.csparam vdd_c={vdd}

VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VBEN vben 0 {vdd}
XIB vben 0 isq kayread_ibias_source

* CONTROLS THROUGH THE KIT'S BUFFERS
* idle at 0, enabled and balanced from 0.5 ns, released at 4 ns (DB decides), balanced from 8 ns, released at
* 15 ns (D decides from the opposite state), balanced from 20 ns, released at 27 ns (DB decides); the DC
* values enable and release it for the sweep
VSAE sae_in 0 dc {vdd} pwl(0 0 0.5n 0 0.6n {vdd})
VBAL bal_in 0 dc {vdd} pwl(0 {vdd} 0.5n {vdd} 0.6n 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 27n 0 27.1n {vdd})
VSTB stb_in 0 0
XBSAE sae sae_in vddd 0 sg13g2_buf_2
XBBAL bal_n bal_in vddd 0 sg13g2_buf_2
XBSTB stb stb_in vddd 0 sg13g2_buf_2

* COLLECTORS
* C1 - C2 is -15 mV, +15 mV from 10 ns, -15 mV from 22 ns; the DC values are the midpoint, for the sweep
VC1 c1s 0 dc {vcm} pwl(0 {vcm-step/2} 10n {vcm-step/2} 10.1n {vcm+step/2} 22n {vcm+step/2} 22.1n {vcm-step/2})
VC2 c2s 0 dc {vcm} pwl(0 {vcm+step/2} 10n {vcm+step/2} 10.1n {vcm-step/2} 22n {vcm-step/2} 22.1n {vcm+step/2})
RC1 c1s c1 15k
RC2 c2s c2 15k
CC1 c1 0 30f
CC2 c2 0 30f

* SQUARER AND ITS LATCH
VMEAS vdd vsq 0
XSQR vsq 0 c1 c2 d db isq sae bal_n kayread_squarer
XLAT vdd 0 d db stb dout kayread_dice_latch
CDOUT dout 0 5f

* Released with SAE high, X has no DC path but leakage, so the sweep and the first operating point start
* from a guess at the inverter threshold.
.nodeset v(xsqr.x)={vdd/2} v(xsqr.h)={vdd/2}

.control
* threshold of the first stage held at Q, released, as one collector against the midpoint
let half = vdd_c / 2
let sweep_low = vcm_c - 0.03
let sweep_high = vcm_c + 0.03
dc VC1 $&sweep_low $&sweep_high 0.1m
let r_over_q = v(xsqr.r) - v(xsqr.q)
meas dc c1_r when r_over_q=0 cross=1
let threshold_mv = 500 * (c1_r - vcm_c)
echo "threshold_mv = $&threshold_mv"

* decisions
tran 10p 35n
meas tran t_rel_d when v(bal_n)=half rise=1 td=14n
meas tran t_d when v(d)=half rise=1 td=14n
meas tran t_rel_db when v(bal_n)=half rise=1 td=25n
meas tran t_db when v(db)=half rise=1 td=25n
meas tran db_glitch max v(db) from=15n to=19.9n
meas tran d_glitch max v(d) from=27n to=35n
meas tran idd_avg avg i(vmeas) from=8n to=20n
let delay_d_ns = 1e9 * (t_d - t_rel_d)
let delay_db_ns = 1e9 * (t_db - t_rel_db)
let decision_ns = (delay_d_ns + delay_db_ns + abs(delay_d_ns - delay_db_ns)) / 2
let other_output_v = (db_glitch + d_glitch + abs(db_glitch - d_glitch)) / 2
let idd_ua = 1e6 * idd_avg
echo "delay_d_ns = $&delay_d_ns"
echo "delay_db_ns = $&delay_db_ns"
echo "decision_ns = $&decision_ns"
echo "other_output_v = $&other_output_v"
echo "idd_ua = $&idd_ua"
.endc
.end
