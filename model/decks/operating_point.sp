Kayread model run: gm and Id of the devices that the perturbed reads stand for, front end held in a read
* The model bench puts the corner, the cells, the front end, rcell at the model's trip, rnb and the queries in front.

.control
op
$opvars
.endc
.end
