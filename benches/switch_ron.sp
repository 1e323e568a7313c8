transmission gate on-resistance at one input level
* corner.inc is written beside this deck by the runner in sizing/spice.tcl
.include corner.inc

vdd vdd 0 {vdd}
va a 0 {vin}
vb b 0 {vin + 1m}
xn a vdd b 0 sg13_hv_nmos w={n_width} l={n_length}
xp a 0 b vdd sg13_hv_pmos w={p_width} l={p_length}

.control
op
let ron = 1m / abs(i(vb))
echo "ron $&ron"
.endc
.end
