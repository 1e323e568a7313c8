end-point gain error of the held output, read early and late
.include column_bus.inc
.include slice_fixture.inc
.include bus_fixture.inc
vcol bus col 0

* Four samples, 3 us apart: 0.5 V and 2.0 V with RD closed while sampling,
* then 0.5 V and 2.0 V with RD open and OUT preset to the other end. SMP falls
* 1.5 us into each slot, and the pixel moves to the other end 100 ns later, as
* the next row does. In the late slots the preset lets go 200 ns after SMP
* falls and RD closes 100 ns after that.
vsmp smp 0 pwl(0 {vdd} 1500n {vdd} 1501n 0 3000n 0 3001n {vdd} 4500n {vdd} 4501n 0
+ 6000n 0 6001n {vdd} 7500n {vdd} 7501n 0 9000n 0 9001n {vdd} 10500n {vdd} 10501n 0)
vsmpb smpb 0 pwl(0 0 1500n 0 1501n {vdd} 3000n {vdd} 3001n 0 4500n 0 4501n {vdd}
+ 6000n {vdd} 6001n 0 7500n 0 7501n {vdd} 9000n {vdd} 9001n 0 10500n 0 10501n {vdd})
vpix pix 0 pwl(0 0.5 1600n 0.5 1601n 2.0 4600n 2.0 4601n 0.5 7600n 0.5 7601n 2.0 10600n 2.0 10601n 0.5)
vrd rd 0 pwl(0 {vdd} 5990n {vdd} 5991n 0 7800n 0 7801n {vdd} 8990n {vdd} 8991n 0 10800n 0 10801n {vdd})
vrdb rdb 0 pwl(0 0 5990n 0 5991n {vdd} 7800n {vdd} 7801n 0 8990n 0 8991n {vdd} 10800n {vdd} 10801n 0)

* OUT PRESET
* The bench's own switch holds OUT at the other end of the range while the
* slice samples with RD open, as the previous column of a strip leaves it.
vpreset preset 0 pwl(0 2.0 8000n 2.0 8001n 0.5)
vpreset_on preset_on 0 pwl(0 0 5995n 0 5996n 1 7700n 1 7701n 0 8995n 0 8996n 1 10700n 1 10701n 0)
spreset out preset preset_on 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
tran 5n 12000n
meas tran held_low find v(out) at=2900n
meas tran held_high find v(out) at=5900n
meas tran late_low find v(out) at=8900n
meas tran late_high find v(out) at=11900n
let gain = (held_high - held_low) / 1.5
let late_gain = (late_high - late_low) / 1.5
let error_pct = abs(gain - 1) * 100
let late_read_error_pct = abs(late_gain - 1) * 100
print held_low held_high late_low late_high error_pct late_read_error_pct
.endc
.end
