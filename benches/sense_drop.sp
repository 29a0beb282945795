Kayread sense path: sense-node drop at the trip point
.include circuits/kayread_clamp_bias.spice
.include benches/kayread_ibias_source.spice

VDD vdd 0 {vdd}
VBEN vben 0 {vdd}
XIB vben 0 ibias kayread_ibias_source

* CONTROLS THROUGH 1 KOHM, SELECTED AND OUT OF PRECHARGE
VEN en_in 0 {vdd}
VENB enb_in 0 0
VSEL sel_in 0 {vdd}
VPRE pre_in 0 {vdd}
REN en_in en 1k
RENB enb_in enb 1k
RSEL sel_in sel 1k
RPRE pre_in pre_n 1k

XBIAS vdd 0 ibias en enb vclamp vstand itail kayread_clamp_bias
XDUT vdd 0 bl sn vclamp vstand sel pre_n enb kayread_sense_path

* CELL AT THE TRIP POINT, BITLINE AND PAIR BASES
XMACC bl vdd cell 0 sg13_lv_nmos w=1u l=0.13u ng=1
RCELL cell 0 480k
CBL bl 0 350f
CSN sn 0 0.2p

* MIRROR OUTPUTS ON THEIR MASTERS
XMTAIL itail itail 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

.control
op
let sn_drop_mv = 1000 * (v(vdd) - v(sn))
echo "sn_drop_mv = $&sn_drop_mv"
echo "bl_v = $&v(bl)"
.endc
.end
