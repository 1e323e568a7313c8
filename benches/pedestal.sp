sample switch pedestal on the held output with COL held
.include column_bus.inc
.include slice_fixture.inc
.include bus_fixture.inc
vcol bus col 0

* Samples of 0.5 V (SMP falls at 1.5 us), 2.0 V (4.1 us) and 1.25 V
* (6.7 us). COL stays at the sampled level through each hold.
vsmp smp 0 pwl(0 {vdd} 1500n {vdd} 1501n 0 2600n 0 2601n {vdd} 4100n {vdd} 4101n 0
+ 5200n 0 5201n {vdd} 6700n {vdd} 6701n 0)
vsmpb smpb 0 pwl(0 0 1500n 0 1501n {vdd} 2600n {vdd} 2601n 0 4100n 0 4101n {vdd}
+ 5200n {vdd} 5201n 0 6700n 0 6701n {vdd})
vrd rd 0 {vdd}
vrdb rdb 0 0
vpix pix 0 pwl(0 0.5 2600n 0.5 2601n 2.0 5200n 2.0 5201n 1.25)

.control
tran 5n 7800n
meas tran tracked_low find v(out) at=1490n
meas tran held_low find v(out) at=2500n
meas tran tracked_high find v(out) at=4090n
meas tran held_high find v(out) at=5100n
meas tran tracked_mid find v(out) at=6690n
meas tran held_mid find v(out) at=7700n
let low_mv = (held_low - tracked_low) * 1000
let high_mv = (held_high - tracked_high) * 1000
let mid_mv = (held_mid - tracked_mid) * 1000
let max_mv = max(abs(low_mv), abs(high_mv))
let slope_pct = (high_mv - low_mv) / 1.5 / 10
print low_mv high_mv mid_mv max_mv slope_pct
.endc
.end
