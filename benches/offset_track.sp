track-mode output less input at 1.25 V
.include column_bus.inc
.include slice_fixture.inc
.include bus_fixture.inc
vcol bus col 0

vsmp smp 0 {vdd}
vsmpb smpb 0 0
vrd rd 0 {vdd}
vrdb rdb 0 0
vpix pix 0 1.25

.control
op
let vos_mv = (v(out) - 1.25) * 1000
print vos_mv
.endc
.end
