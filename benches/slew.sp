slew rate of the slice output on a full-range pixel step
.include column_bus.inc
.include slice_fixture.inc
.include bus_fixture.inc
vcol bus col 0

* The slew rate is taken between 20% and 80% of the 1.5 V step, the lower of
* the two edges.
vsmp smp 0 {vdd}
vsmpb smpb 0 0
vrd rd 0 {vdd}
vrdb rdb 0 0
vpix pix 0 pwl(0 0.5 100n 0.5 101n 2.0 1100n 2.0 1101n 0.5)

.control
tran 1n 2100n
meas tran rise_20 when v(out)=0.8 rise=1
meas tran rise_80 when v(out)=1.7 rise=1
meas tran fall_80 when v(out)=1.7 fall=1
meas tran fall_20 when v(out)=0.8 fall=1
let rise_v_per_us = 0.9 / (rise_80 - rise_20) * 1e-6
let fall_v_per_us = 0.9 / (fall_20 - fall_80) * 1e-6
let v_per_us = min(rise_v_per_us, fall_v_per_us)
print rise_v_per_us fall_v_per_us v_per_us
.endc
.end
