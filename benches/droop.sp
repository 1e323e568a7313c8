held output change over 100 us of hold
.include column_bus.inc
.include slice_fixture.inc
.include bus_fixture.inc
vcol bus col 0

* Samples of 0.5 V (SMP falls at 1 us) and 2.0 V (SMP falls at 104 us). The
* pixel moves to the other end 100 ns after each, and OUT is read 1.5 us and
* 101.5 us after SMP falls.
vsmp smp 0 pwl(0 {vdd} 1000n {vdd} 1001n 0 103u 0 103.001u {vdd} 104u {vdd} 104.001u 0)
vsmpb smpb 0 pwl(0 0 1000n 0 1001n {vdd} 103u {vdd} 103.001u 0 104u 0 104.001u {vdd})
vrd rd 0 {vdd}
vrdb rdb 0 0
vpix pix 0 pwl(0 0.5 1100n 0.5 1101n 2.0 104.1u 2.0 104.101u 0.5)

.control
tran 20n 206u
meas tran low_start find v(out) at=2.5u
meas tran low_end find v(out) at=102.5u
meas tran high_start find v(out) at=105.5u
meas tran high_end find v(out) at=205.5u
let low_mv = (low_end - low_start) * 1000
let high_mv = (high_end - high_start) * 1000
let mv_100us = max(abs(low_mv), abs(high_mv))
print low_mv high_mv mv_100us
.endc
.end
