off bus segment load from the charge of a slow ramp
.include corner.inc
.include netlist.inc

vdd vdd 0 {vdd}
vrs rs 0 0
vrsb rsb 0 {vdd}
vpix pix 0 1.25
vcol col 0 pwl(0 {vin - 5m} 100n {vin - 5m} 1100n {vin + 5m})
x1 col pix rs rsb vdd 0 bus_segment

.control
tran 1n 1100n
let current = -i(vcol)
meas tran charge integ current from=100n to=1100n
let load = charge / 10m
echo "segment_load_tran $&load"
.endc
.end
