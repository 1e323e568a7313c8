column supply current averaged over a held period
.include column_bus.inc
.include slice_fixture.inc
.include bus_fixture.inc
vcol bus col 0

* One sample of 1.25 V, then 2 us of hold with RD closed
vsmp smp 0 pwl(0 {vdd} 1000n {vdd} 1001n 0)
vsmpb smpb 0 pwl(0 0 1000n 0 1001n {vdd})
vrd rd 0 {vdd}
vrdb rdb 0 0
vpix pix 0 1.25

.control
tran 5n 4000n
let slice = -i(vdd)
let edge_share = -i(vdde) / 16
meas tran slice_avg avg slice from=2000n to=4000n
meas tran edge_share_avg avg edge_share from=2000n to=4000n
let slice_avg_ua = slice_avg * 1e6
let edge_share_avg_ua = edge_share_avg * 1e6
let idd_avg_ua = slice_avg_ua + edge_share_avg_ua
print idd_avg_ua slice_avg_ua edge_share_avg_ua
.endc
.end
