sample switch pedestal and clock skew in the strip, clocked by its own drivers
.include column_bus.inc
.include bus_fixture.inc
vcol bus col 0

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0
ibias vdd ibias dc 1u

* STRIP
* Column 15, the farthest from the drivers, is measured and reads onto OUT.
* The other fifteen columns hold COL at 1.25 V with RD open.
vidle idle 0 1.25
xstrip col idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ out smp_in
+ rd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ rdb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ ibias vdd vss column_strip16
cout out 0 100f

* Samples of 0.5 V (the strip's SMP falls at 1.5 us) and 2.0 V (4.1 us), with
* COL held through each hold.
vsmp smp_in 0 pwl(0 {vdd} 1500n {vdd} 1501n 0 2600n 0 2601n {vdd} 4100n {vdd} 4101n 0)
vrd rd 0 {vdd}
vrdb rdb 0 0
vpix pix 0 pwl(0 0.5 2600n 0.5 2601n 2.0)

.control
tran 5n 5200n
meas tran tracked_low find v(out) at=1490n
meas tran held_low find v(out) at=2500n
meas tran tracked_high find v(out) at=4090n
meas tran held_high find v(out) at=5100n
let low_mv = (held_low - tracked_low) * 1000
let high_mv = (held_high - tracked_high) * 1000
let driven_max_mv = max(abs(low_mv), abs(high_mv))

* SKEW
* SMP is taken where its NMOS switch turns off (1.0 V falling), SMPB where
* its PMOS switch does (1.0 V below the supply, rising).
let smpb_threshold = @vdd[dc] - 1.0
meas tran smp_low when v(xstrip.smp_rail)=1.0 fall=1
meas tran smpb_low when v(xstrip.smpb_rail)=$&smpb_threshold rise=1
meas tran smp_high when v(xstrip.smp_rail)=1.0 fall=2
meas tran smpb_high when v(xstrip.smpb_rail)=$&smpb_threshold rise=2
let skew_low_ns = (smpb_low - smp_low) * 1e9
let skew_high_ns = (smpb_high - smp_high) * 1e9
let skew_min_ns = min(skew_low_ns, skew_high_ns)
let skew_max_ns = max(skew_low_ns, skew_high_ns)

* The worse edge is the one nearer an end of the 0 to 0.5 ns window.
let skew_ns = skew_max_ns
if skew_min_ns < 0.5 - skew_max_ns
  let skew_ns = skew_min_ns
end
print low_mv high_mv driven_max_mv skew_low_ns skew_high_ns skew_min_ns skew_max_ns skew_ns
.endc
.end
