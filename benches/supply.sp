column supply and tail current at 1.25 V input
.include column_bus.inc
.include slice_fixture.inc
.include bus_fixture.inc
vcol bus col 0

vsmp smp 0 {vdd}
vsmpb smpb 0 0
vrd rd 0 {vdd}
vrdb rdb 0 0
vpix pix 0 1.25

* A second slice with its tail gate at its own supply carries only the
* leakage, because the extracted netlist renumbers the devices and the tail
* can't be probed by name. Its output is held at the input level, since with
* no tail current the buffer leaves it floating and the operating point then
* falls back on a transient that reads charging currents as leakage.
vddoff vddoff 0 {vdd}
vcoloff coloff 0 1.25
voutoff outoff 0 1.25
xoff coloff outoff smp smpb rd rdb vddoff vddoff vss column_slice

.control
op
* A column also carries a sixteenth of vdde, which feeds the strip's bias
* branch and its idle sample-clock drivers.
let slice_ua = -i(vdd) * 1e6
let edge_share_ua = -i(vdde) * 1e6 / 16
let idd_ua = slice_ua + edge_share_ua
let leak_ua = -i(vddoff) * 1e6
let itail_ua = slice_ua - leak_ua
let out_v = v(out)
print idd_ua slice_ua edge_share_ua leak_ua itail_ua out_v
.endc
.end
