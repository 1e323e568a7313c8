transmission gate on-resistance from the time constant into 1 pF
.include corner.inc

vdd vdd 0 {vdd}
va a 0 pwl(0 {vin} 1n {vin} 1.01n {vin + 10m})
xn a vdd b 0 sg13_hv_nmos w={n_width} l={n_length}
xp a 0 b vdd sg13_hv_pmos w={p_width} l={p_length}
cb b 0 1p ic={vin}
vref r 0 {vin}
edelta delta 0 b r 1

.control
tran 0.01n 60n uic
meas tran t_start when v(delta)=1m rise=1
meas tran t_end when v(delta)=9m rise=1
let ron = (t_end - t_start) / (1p * ln(9))
echo "ron_tran $&ron"
.endc
.end
