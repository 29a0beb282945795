Kayread clamp bias: bitline level under one clamp at the trip point
.include benches/kayread_ibias_source.spice

VDD vdd 0 {vdd}
VBEN vben 0 {vdd}
XIB vben 0 ibias kayread_ibias_source

* ENABLES THROUGH 1 KOHM
VEN en_in 0 {vdd}
VENB enb_in 0 0
REN en_in en 1k
RENB enb_in enb 1k

XDUT vdd 0 ibias en enb vclamp vstand itail kayread_clamp_bias

* CLAMP AND BITLINE OF ONE SENSE PATH
XMCL sn vclamp bl 0 sg13_lv_nmos w=20u l=1u ng=2
RLOAD vdd sn 40k
RCELL bl 0 480k
XMSINK bl vstand 0 0 sg13_lv_nmos w=3u l=30u ng=1

* TAIL MASTER, SENSED THROUGH A ZERO-VOLT SOURCE
VTAIL itail itail_d 0
XMTAIL itail_d itail_d 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

.control
op
let itail_ua = 1e6 * i(vtail)
let vclamp_v = v(vclamp)
echo "bl_v = $&v(bl)"
echo "vclamp_v = $&vclamp_v"
echo "itail_ua = $&itail_ua"
.endc
.end
