Kayread model run: gm and Id of the devices that the model's kit sigmas take, front end held in a read
* The model bench puts the corner, the cells, the front end, rcell at the model's trip, rnb and the queries in front.

.control
op
$opvars
* The latch powered with the inverters held: both sides at one balance point, where its offset acts.
alterparam stbhigh = 1
reset
op
let latch_balance_mv = 1000 * (v(xdec.a2) - v(xdec.a1))
echo "latch_balance_mv = $&latch_balance_mv"
$latchvars
.endc
.end
