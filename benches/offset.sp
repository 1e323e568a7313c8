held output less input at 1.25 V, read early and late
.include column_bus.inc
.include slice_fixture.inc
.include bus_fixture.inc
vcol bus col 0

* Four samples of 1.25 V, 3 us apart. SMP falls 1.5 us into each slot and the
* pixel moves to the other end of the range 100 ns later: up to 2.0 V in the
* first and third slots, down to 0.5 V in the second and fourth. The first two
* sample with RD closed. The last two sample with RD open and OUT preset to
* 0.5 V and then to 2.0 V; the preset lets go 200 ns after SMP falls and RD
* closes 100 ns after that.
vsmp smp 0 pwl(0 {vdd} 1500n {vdd} 1501n 0 3000n 0 3001n {vdd} 4500n {vdd} 4501n 0
+ 6000n 0 6001n {vdd} 7500n {vdd} 7501n 0 9000n 0 9001n {vdd} 10500n {vdd} 10501n 0)
vsmpb smpb 0 pwl(0 0 1500n 0 1501n {vdd} 3000n {vdd} 3001n 0 4500n 0 4501n {vdd}
+ 6000n {vdd} 6001n 0 7500n 0 7501n {vdd} 9000n {vdd} 9001n 0 10500n 0 10501n {vdd})
vpix pix 0 pwl(0 1.25 1600n 1.25 1601n 2.0 3000n 2.0 3001n 1.25 4600n 1.25 4601n 0.5
+ 6000n 0.5 6001n 1.25 7600n 1.25 7601n 2.0 9000n 2.0 9001n 1.25 10600n 1.25 10601n 0.5)
vrd rd 0 pwl(0 {vdd} 5990n {vdd} 5991n 0 7800n 0 7801n {vdd} 8990n {vdd} 8991n 0 10800n 0 10801n {vdd})
vrdb rdb 0 pwl(0 0 5990n 0 5991n {vdd} 7800n {vdd} 7801n 0 8990n 0 8991n {vdd} 10800n {vdd} 10801n 0)

* OUT PRESET
vpreset preset 0 pwl(0 0.5 8000n 0.5 8001n 2.0)
vpreset_on preset_on 0 pwl(0 0 5995n 0 5996n 1 7700n 1 7701n 0 8995n 0 8996n 1 10700n 1 10701n 0)
spreset out preset preset_on 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
tran 20n 12000n
meas tran held_up find v(out) at=2900n
meas tran held_down find v(out) at=5900n
meas tran late_low find v(out) at=8900n
meas tran late_high find v(out) at=11900n
let vos_mv = (held_up - 1.25) * 1000
let down_mv = (held_down - 1.25) * 1000
let vos_abs_mv = max(abs(vos_mv), abs(down_mv))
let late_read_mv = max(abs(late_low - 1.25), abs(late_high - 1.25)) * 1000
print vos_mv down_mv vos_abs_mv late_read_mv
.endc
.end
