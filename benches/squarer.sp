Kayread squarer: release kick, decisions from the opposite state at 1, 3 and 15 mV, threshold and current
.include benches/kayread_ibias_source.spice
.include circuits/kayread_dice_latch.spice

* The collectors come from sources through 15 kOhm, near the pair's 15.5 kOhm loads, at the pair's common level.
.param vcm={vdd - 0.15}
.param d1=1m
.param d3=3m
.param d15=15m
.csparam vcm_c={vcm}
.csparam vdd_c={vdd}

VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VBEN vben 0 {vdd}
XIB vben 0 isq kayread_ibias_source

* CONTROLS THROUGH THE KIT'S BUFFERS
* The run starts enabled and held, so that the operating point finds O and P joined to L, R and G at the
* replica node Q and H at its own threshold, all through the balance switches. D and DB are then low and
* write nothing, so a nodeset starts the latch with DOUT low. Ten releases follow,
* at 8 ns and every 14 ns after, each held again 8 ns later, with STB from 2.5 to 5 ns after each release
* as the sequencer times it.
VSAE sae_in 0 {vdd}
VBAL bal_in 0 pwl(0 0 8n 0 8.1n {vdd} 16n {vdd} 16.1n 0 22n 0 22.1n {vdd} 30n {vdd} 30.1n 0 36n 0 36.1n {vdd}
+ 44n {vdd} 44.1n 0 50n 0 50.1n {vdd} 58n {vdd} 58.1n 0 64n 0 64.1n {vdd} 72n {vdd} 72.1n 0 78n 0 78.1n {vdd}
+ 86n {vdd} 86.1n 0 92n 0 92.1n {vdd} 100n {vdd} 100.1n 0 106n 0 106.1n {vdd} 114n {vdd} 114.1n 0 120n 0
+ 120.1n {vdd} 128n {vdd} 128.1n 0 134n 0 134.1n {vdd} 142n {vdd} 142.1n 0)
VSTB stb_in 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 10.5n 0 10.6n {vdd} 13n {vdd} 13.1n 0 24.5n 0 24.6n {vdd} 27n {vdd}
+ 27.1n 0 38.5n 0 38.6n {vdd} 41n {vdd} 41.1n 0 52.5n 0 52.6n {vdd} 55n {vdd} 55.1n 0 66.5n 0 66.6n {vdd} 69n {vdd}
+ 69.1n 0 80.5n 0 80.6n {vdd} 83n {vdd} 83.1n 0 94.5n 0 94.6n {vdd} 97n {vdd} 97.1n 0 108.5n 0 108.6n {vdd}
+ 111n {vdd} 111.1n 0 122.5n 0 122.6n {vdd} 125n {vdd} 125.1n 0 136.5n 0 136.6n {vdd} 139n {vdd} 139.1n 0)
XBSAE sae sae_in vddd 0 sg13g2_buf_2
XBBAL bal_n bal_in vddd 0 sg13g2_buf_2
XBSTB stb stb_in vddd 0 sg13g2_buf_2

* COLLECTORS
* C1 - C2 for the ten releases: 0 (the kick), then -1, +1, -1, -3, +3, -3, -15, +15 and -15 mV, each set
* 0.5 ns into the hold before its release. The first of each three only sets the opposite decision. VOFS
* adds a steady differential for the threshold search and is zero otherwise.
VC1 c1p 0 pwl(0 {vcm} 16.5n {vcm} 16.6n {vcm-d1/2} 30.5n {vcm-d1/2} 30.6n {vcm+d1/2} 44.5n {vcm+d1/2}
+ 44.6n {vcm-d1/2} 58.5n {vcm-d1/2} 58.6n {vcm-d3/2} 72.5n {vcm-d3/2} 72.6n {vcm+d3/2} 86.5n {vcm+d3/2}
+ 86.6n {vcm-d3/2} 100.5n {vcm-d3/2} 100.6n {vcm-d15/2} 114.5n {vcm-d15/2} 114.6n {vcm+d15/2} 128.5n {vcm+d15/2}
+ 128.6n {vcm-d15/2})
VC2 c2s 0 pwl(0 {vcm} 16.5n {vcm} 16.6n {vcm+d1/2} 30.5n {vcm+d1/2} 30.6n {vcm-d1/2} 44.5n {vcm-d1/2}
+ 44.6n {vcm+d1/2} 58.5n {vcm+d1/2} 58.6n {vcm+d3/2} 72.5n {vcm+d3/2} 72.6n {vcm-d3/2} 86.5n {vcm-d3/2}
+ 86.6n {vcm+d3/2} 100.5n {vcm+d3/2} 100.6n {vcm+d15/2} 114.5n {vcm+d15/2} 114.6n {vcm-d15/2} 128.5n {vcm-d15/2}
+ 128.6n {vcm+d15/2})
VOFS c1s c1p 0
RC1 c1s c1 15k
RC2 c2s c2 15k
CC1 c1 0 30f
CC2 c2 0 30f

* SQUARER AND ITS LATCH
VMEAS vdd vsq 0
XSQR vsq 0 c1 c2 d db isq sae bal_n kayread_squarer
XLAT vdd 0 d db stb dout kayread_dice_latch
CDOUT dout 0 5f
.nodeset v(dout)=0

.control
* bounds of the threshold search, set before the first analysis so that every later plot sees them
let low = -20m
let high = 20m
let middle = 0

save v(bal_n) v(stb) v(d) v(db) v(xsqr.o) v(xsqr.p) i(vmeas)
tran 10p 142n 0 20p
let half = vdd_c / 2
let o_over_p = v(xsqr.o) - v(xsqr.p)

* release kick and the first stage's gain over its first 0.5 ns
meas tran t_rel_kick when v(bal_n)=half rise=1 td=7n
meas tran t_rel_gain_up when v(bal_n)=half rise=1 td=77n
meas tran t_rel_gain_down when v(bal_n)=half rise=1 td=91n
let t_kick = t_rel_kick + 0.5e-9
let t_gain_up = t_rel_gain_up + 0.5e-9
let t_gain_down = t_rel_gain_down + 0.5e-9
meas tran kick_v find o_over_p at=$&t_kick
meas tran gain_up_v find o_over_p at=$&t_gain_up
meas tran gain_down_v find o_over_p at=$&t_gain_down
let kick_mv = 1000 * kick_v
let first_stage_gain = (gain_down_v - gain_up_v) / (2 * 3m)
let kick_referred_mv = kick_mv / first_stage_gain
echo "kick_mv = $&kick_mv"
echo "first_stage_gain = $&first_stage_gain"
echo "kick_referred_mv = $&kick_referred_mv"

* decisions from the opposite state
meas tran t_rel_1d when v(bal_n)=half rise=1 td=35n
meas tran t_1d when v(d)=half rise=1 td=35n
meas tran t_rel_1db when v(bal_n)=half rise=1 td=49n
meas tran t_1db when v(db)=half rise=1 td=49n
meas tran t_rel_3d when v(bal_n)=half rise=1 td=77n
meas tran t_3d when v(d)=half rise=1 td=77n
meas tran t_rel_3db when v(bal_n)=half rise=1 td=91n
meas tran t_3db when v(db)=half rise=1 td=91n
meas tran t_rel_15d when v(bal_n)=half rise=1 td=119n
meas tran t_15d when v(d)=half rise=1 td=119n
meas tran t_rel_15db when v(bal_n)=half rise=1 td=133n
meas tran t_15db when v(db)=half rise=1 td=133n
let delay_1mv_d_ns = 1e9 * (t_1d - t_rel_1d)
let delay_1mv_db_ns = 1e9 * (t_1db - t_rel_1db)
let delay_3mv_d_ns = 1e9 * (t_3d - t_rel_3d)
let delay_3mv_db_ns = 1e9 * (t_3db - t_rel_3db)
let delay_d_ns = 1e9 * (t_15d - t_rel_15d)
let delay_db_ns = 1e9 * (t_15db - t_rel_15db)
let decision_1mv_ns = (delay_1mv_d_ns + delay_1mv_db_ns + abs(delay_1mv_d_ns - delay_1mv_db_ns)) / 2
let decision_3mv_ns = (delay_3mv_d_ns + delay_3mv_db_ns + abs(delay_3mv_d_ns - delay_3mv_db_ns)) / 2
let decision_ns = (delay_d_ns + delay_db_ns + abs(delay_d_ns - delay_db_ns)) / 2
echo "delay_1mv_d_ns = $&delay_1mv_d_ns"
echo "delay_1mv_db_ns = $&delay_1mv_db_ns"
echo "decision_1mv_ns = $&decision_1mv_ns"
echo "delay_3mv_d_ns = $&delay_3mv_d_ns"
echo "delay_3mv_db_ns = $&delay_3mv_db_ns"
echo "decision_3mv_ns = $&decision_3mv_ns"
echo "delay_d_ns = $&delay_d_ns"
echo "delay_db_ns = $&delay_db_ns"
echo "decision_ns = $&decision_ns"

* wrong output during the measured 1 mV releases, where it is likeliest to move
meas tran d_wrong max v(d) from=50n to=57.9n
meas tran db_wrong max v(db) from=36n to=43.9n
let wrong_output_v = (d_wrong + db_wrong + abs(d_wrong - db_wrong)) / 2
echo "wrong_output_v = $&wrong_output_v"

* STB window beside the slowest decision
meas tran t_stb_fall when v(stb)=half fall=1 td=119n
let stb_window_ns = 1e9 * (t_stb_fall - t_rel_15d)
let slowest_ns = (decision_1mv_ns + decision_3mv_ns + abs(decision_1mv_ns - decision_3mv_ns)) / 2
let slowest_ns = (slowest_ns + decision_ns + abs(slowest_ns - decision_ns)) / 2
let stb_slack_ns = stb_window_ns - slowest_ns
echo "stb_window_ns = $&stb_window_ns"
echo "stb_slack_ns = $&stb_slack_ns"

* supply current over the held and released parts of the +15 mV read
meas tran idd_held avg i(vmeas) from=114n to=120n
meas tran idd_released avg i(vmeas) from=120n to=128n
let idd_ua = 1e6 * (6 * idd_held + 8 * idd_released) / 14
let idd_held_ua = 1e6 * idd_held
let idd_released_ua = 1e6 * idd_released
echo "idd_ua = $&idd_ua"
echo "idd_held_ua = $&idd_held_ua"
echo "idd_released_ua = $&idd_released_ua"

* threshold, by bisection on VOFS over 14 releases from the held state
* Released O and P have no common-mode path of their own and drift over a slow sweep, so the threshold is
* taken as the collector differential over two at which the release turns from DB to D.
repeat 14
  let middle = (low + high) / 2
  alter vofs = $&middle
  tran 10p 16n 0 20p
  meas tran d_top max v(d) from=8n to=16n
  meas tran db_top max v(db) from=8n to=16n
  if d_top > db_top
    let high = middle
  else
    let low = middle
  end
end
* A search that ends at either end of its range found no flip, so it prints no threshold.
if high < 19.9m
  if low > -19.9m
    let threshold_mv = 250 * (low + high)
    echo "threshold_mv = $&threshold_mv"
  end
end
.endc
.end
