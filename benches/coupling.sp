held output change per volt of COL with the sample switch open
.include column_bus.inc
.include slice_fixture.inc
.include bus_fixture.inc
vcol bus col 0

* Samples of 0.5 V and 2.0 V. After each, the pixel moves 1.5 V to the other
* end while SMP is low.
vsmp smp 0 pwl(0 {vdd} 1500n {vdd} 1501n 0 3100n 0 3101n {vdd} 4600n {vdd} 4601n 0)
vsmpb smpb 0 pwl(0 0 1500n 0 1501n {vdd} 3100n {vdd} 3101n 0 4600n 0 4601n {vdd})
vrd rd 0 {vdd}
vrdb rdb 0 0
vpix pix 0 pwl(0 0.5 2000n 0.5 2001n 2.0 5100n 2.0 5101n 0.5)

.control
tran 5n 6200n
meas tran before_rise find v(out) at=1990n
meas tran after_rise find v(out) at=3000n
meas tran before_fall find v(out) at=5090n
meas tran after_fall find v(out) at=6100n
let rise_per_v = (after_rise - before_rise) / 1.5
let fall_per_v = (before_fall - after_fall) / 1.5
let per_v = (rise_per_v + fall_per_v) / 2
print rise_per_v fall_per_v per_v
.endc
.end
