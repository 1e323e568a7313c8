linear time constant of bus and buffer from a small pixel step
.include column_bus.inc
.include slice_fixture.inc
.include bus_fixture.inc
vcol bus col 0

* 20 mV steps up and down about 1.25 V. The time constant is the time to 63.2%
* of the step, the worse of the two.
vsmp smp 0 {vdd}
vsmpb smpb 0 0
vrd rd 0 {vdd}
vrdb rdb 0 0
vpix pix 0 pwl(0 1.24 100n 1.24 101n 1.26 1100n 1.26 1101n 1.24)

.control
tran 1n 2100n
meas tran start find v(out) at=95n
meas tran top find v(out) at=1095n
meas tran bottom find v(out) at=2095n
let rise_level = start + 0.632 * (top - start)
let fall_level = top - 0.632 * (top - bottom)
meas tran rise_at when v(out)=rise_level rise=1 td=100n
meas tran fall_at when v(out)=fall_level fall=1 td=1100n
let tau_ns = max(rise_at - 100.5n, fall_at - 1100.5n) * 1e9
print tau_ns
.endc
.end
