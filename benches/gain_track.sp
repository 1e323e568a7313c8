track-mode output at the ends of the input range
.include column_bus.inc
.include slice_fixture.inc
.include bus_fixture.inc
vcol bus col 0

vsmp smp 0 {vdd}
vsmpb smpb 0 0
vrd rd 0 {vdd}
vrdb rdb 0 0
vpix pix 0 0.5

.control
dc vpix 0.5 2.0 1.5
let low_v = v(out)[0]
let high_v = v(out)[1]
let signed_error_pct = ((high_v - low_v) / 1.5 - 1) * 100
print low_v high_v signed_error_pct
.endc
.end
