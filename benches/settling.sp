settling of a full-range pixel step through the column bus
.include column_bus.inc
.include slice_fixture.inc
.include bus_fixture.inc
vcol bus col 0

* The slice tracks with RD closed. The pixel steps 0.5 to 2.0 V at 100 ns
* and back at 2100 ns.
vsmp smp 0 {vdd}
vsmpb smpb 0 0
vrd rd 0 {vdd}
vrdb rdb 0 0
vpix pix 0 pwl(0 0.5 100n 0.5 101n 2.0 2100n 2.0 2101n 0.5)

.control
tran 5n 4100n
meas tran high find v(out) at=2090n
meas tran low find v(out) at=4090n
let band = 0.007 * 1.5
let rise_error = abs(v(out) - high) * (time gt 100n) * (time lt 2100n)
let fall_error = abs(v(out) - low) * (time gt 2100n)
meas tran rise_end when rise_error=band cross=last
meas tran fall_end when fall_error=band cross=last
let rise_ns = (rise_end - 100n) * 1e9
let fall_ns = (fall_end - 2100n) * 1e9
let t99_ns = max(rise_ns, fall_ns)
print rise_ns fall_ns t99_ns
.endc
.end
