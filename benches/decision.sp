Kayread decision chain: offset at the collectors, decision after the latch fires, kick and current
.include circuits/kayread_dice_latch.spice

* The collectors come from sources through 15.5 kOhm and 290 fF, the pair's loads and node, at the pair's
* common level. After each release they step by VOFS, so the chain sees it as signal, never as offset.
.param vcm={vdd - 0.155}
.csparam vdd_c={vdd}

VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}

* CONTROLS THROUGH THE KIT'S BUFFERS
* Held until 10 ns, released as after a join, and fired 20 ns later, as in a read. PRE_N is low at the operating
* point only, so the input and collector joins stay open.
VSAE sae_in 0 {vdd}
VPRE pre_in 0 pwl(0 0 0.1n 0 0.2n {vdd})
VBAL bal_in 0 pwl(0 0 10n 0 10.1n {vdd} 32.5n {vdd} 32.6n 0)
VSTB stb_in 0 pwl(0 0 30n 0 30.1n {vdd} 32.5n {vdd} 32.6n 0)
XBSAE sae sae_in vddd 0 sg13g2_buf_2
XBPRE pre_n pre_in vddd 0 sg13g2_buf_2
XBBAL bal_n bal_in vddd 0 sg13g2_buf_2
XBSTB stb stb_in vddd 0 sg13g2_buf_2

* COLLECTORS
VSTEP step 0 pwl(0 0 11n 0 12n 1)
VOFS ofs 0 0
BC1 c1s 0 v = {vcm} + v(ofs) * v(step) / 2
BC2 c2s 0 v = {vcm} - v(ofs) * v(step) / 2
RC1 c1s c1 15.5k
RC2 c2s c2 15.5k
CC1 c1 0 290f
CC2 c2 0 290f

* SENSE NODES
* Only the join switch sees them here.
RSN vdd sn 40k
RSNR vdd snr 40k
CSN sn 0 360f
CSNR snr 0 360f

* CHAIN AND ITS LOAD
VMEAS vdd vdec 0
XDEC vdec 0 sn snr c1 c2 d db sae bal_n stb pre_n kayread_decision
XLAT vdd 0 d db stb dout kayread_dice_latch
CDOUT dout 0 5f

.control
* Vectors made before the first analysis are seen from every later plot.
let low = -5m
let high = 5m
let middle = 0
let threshold = 0
let half = vdd_c / 2
let overdrives = vector(2)
let overdrives[0] = 0.1m
let overdrives[1] = 1m
let index = 0
let over = 0
let up = 0
let down = 0
let delay_d = 0
let delay_db = 0
let slower_ns = 0
save v(bal_n) v(stb) v(d) v(db) v(xdec.a1) v(xdec.a2) v(xdec.g1) v(xdec.g2) i(vmeas)

* THRESHOLD BY BISECTION
* The collector step at which the latch turns from DB to D. A search that ends at either end of its range
* found no flip and prints no threshold.
repeat 14
  let middle = (low + high) / 2
  alter vofs = $&middle
  tran 50p 32.5n 0 100p
  meas tran d_end find v(d) at=32.4n
  meas tran db_end find v(db) at=32.4n
  if d_end > db_end
    let high = middle
  else
    let low = middle
  end
end
let threshold = (low + high) / 2
if high < 4.99m
  if low > -4.99m
    let threshold_mv = 1000 * threshold
    echo "threshold_mv = $&threshold_mv"
  end
end

* DECISIONS AFTER THE LATCH FIRES
* Each overdrive is taken on either side of the threshold, and the slower side is printed.
repeat 2
  let over = overdrives[index]
  let up = threshold + over
  alter vofs = $&up
  tran 10p 32.5n 0 20p
  meas tran t_fire when v(stb)=$&half rise=1
  meas tran t_d when v(d)=$&half rise=1 td=30n
  let delay_d = t_d - t_fire
  if index = 0
    meas tran a_before find v(xdec.a1) at=29.95n
    meas tran a_kick find v(xdec.a1) at=$&t_fire
    let kick_mv = 1000 * (a_kick - a_before)
    echo "kick_mv = $&kick_mv"
    meas tran idd_held avg i(vmeas) from=2n to=10n
    meas tran idd_released avg i(vmeas) from=12n to=30n
    let idd_held_ua = 1e6 * idd_held
    let idd_released_ua = 1e6 * idd_released
    echo "idd_held_ua = $&idd_held_ua"
    echo "idd_released_ua = $&idd_released_ua"
  end
  let down = threshold - over
  alter vofs = $&down
  tran 10p 32.5n 0 20p
  meas tran t_fire when v(stb)=$&half rise=1
  meas tran t_db when v(db)=$&half rise=1 td=30n
  let delay_db = t_db - t_fire
  let slower_ns = 1e9 * (delay_d + delay_db + abs(delay_d - delay_db)) / 2
  if index = 0
    echo "decision_100uv_ns = $&slower_ns"
  end
  if index = 1
    echo "decision_1mv_ns = $&slower_ns"
  end
  let index = index + 1
end
.endc
.end
