Kayread pair: differential gain gm*Rc with the bases at the sense-node level of trip
.include benches/kayread_ibias_source.spice

VDD vdd 0 {vdd}

* TAIL BIAS
XIB vdd 0 itail kayread_ibias_source

* SENSE-PATH LOADS
* Both bases sit 45 mV below VDD behind the 40 kOhm rppd of a sense path. VDIFF moves them apart
* symmetrically, B1 up and B2 down.
VCM cm 0 {vdd - 0.045}
VDIFF bs1 cm dc 0
EMIRROR bs2 cm cm bs1 1
XRB1 bs1 b1 0 rppd w=1u l=154u b=0
XRB2 bs2 b2 0 rppd w=1u l=154u b=0

XDUT vdd 0 b1 b2 c1 c2 itail vdd vdd kayread_pair

* The decision chain takes the collectors through capacitors, so it puts no DC load on them.

.control
save v(vdd) v(b1) v(b2) v(c1) v(c2)
dc vdiff -0.5m 0.5m 1m
let base = v(b1) - v(b2)
let collector = v(c2) - v(c1)
let gain = (collector[1] - collector[0]) / (base[1] - base[0])
let drop_mv = 1000 * (v(vdd)[0] - (v(c1)[0] + v(c2)[0]) / 2)
echo "gain = $&gain"
echo "collector_drop_mv = $&drop_mv"
.endc
.end
