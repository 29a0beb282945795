Kayread pair and decision chain: offset referred to the bases, with what the join leaves of the pair's own
.include benches/kayread_ibias_source.spice

* The bases come from sources through 40 kOhm and 360 fF, the sense paths' loads and nodes, at their level
* at the trip. After each release they step by VOFS, so the chain sees it as signal.
.param vbase={vdd - 0.045}
.csparam vdd_c={vdd}

VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VBEN vben 0 {vdd}
XIB vben 0 itail kayread_ibias_source

* CONTROLS THROUGH THE KIT'S BUFFERS
* One read on the sequencer's timing from 2 ns: precharge, the join to 14.5 ns, the latch fired at 37 ns.
VSAE sae_in 0 {vdd}
VPRE pre_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 4.5n 0 4.6n {vdd})
VBAL bal_in 0 pwl(0 0 14.5n 0 14.6n {vdd} 39.5n {vdd} 39.6n 0)
VSTB stb_in 0 pwl(0 0 37n 0 37.1n {vdd} 39.5n {vdd} 39.6n 0)
XBSAE sae sae_in vddd 0 sg13g2_buf_2
XBPRE pre_n pre_in vddd 0 sg13g2_buf_2
XBBAL bal_n bal_in vddd 0 sg13g2_buf_2
XBSTB stb stb_in vddd 0 sg13g2_buf_2

* BASES
VSTEP step 0 pwl(0 0 15n 0 16n 1)
VOFS ofs 0 0
BB1 b1s 0 v = {vbase} - v(ofs) * v(step) / 2
BB2 b2s 0 v = {vbase} + v(ofs) * v(step) / 2
RB1 b1s sn 40k
RB2 b2s snr 40k
CB1 sn 0 360f
CB2 snr 0 360f

* PAIR, CHAIN AND LATCH
XPAIR vdd 0 sn snr c1 c2 itail sae pre_n kayread_pair
XDEC vdd 0 sn snr c1 c2 d db sae bal_n stb pre_n kayread_decision
* The join latch is bistable with BAL_N and PRE_N both idle, as at the operating point, which was found with it
* balanced and half on. Its state there is set.
.ic v(xdec.arm)=0
XLAT vdd 0 d db stb dout kayread_dice_latch
CDOUT dout 0 5f

.control
* Vectors made before the first analysis are seen from every later plot.
let low = -2m
let high = 2m
let middle = 0
save v(d) v(db)

* THRESHOLD BY BISECTION
* The base step (SNR - SN) at which the latch turns from DB to D. A search that ends at either end of its
* range found no flip and prints no threshold.
repeat 12
  let middle = (low + high) / 2
  alter vofs = $&middle
  tran 50p 39.5n 0 100p
  meas tran d_end find v(d) at=39.4n
  meas tran db_end find v(db) at=39.4n
  if d_end > db_end
    let high = middle
  else
    let low = middle
  end
end
if high < 1.99m
  if low > -1.99m
    let pair_threshold_mv = 500 * (low + high)
    echo "pair_threshold_mv = $&pair_threshold_mv"
  end
end
.endc
.end
