checks of the noise bench's charge method: kT/C of an RC, and a charge kick into CS before the opening
* The strip is the one of benches/noise.sp, clocked by its own drivers.
.options pivtol=1e-20
.param kick=0 kick_end=1000n smp_high=0
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias dc 1u
vcol colsrc 0 dc 1.25
vidle idle 0 1.25
vsmp smp 0 pwl(0 {smp_high} 1000n {smp_high} 1001n 0)
vrd rd 0 {vdd}
vrdb rdb 0 0
xstrip idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle col
+ out smp
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdb
+ ibias vdd vss column_strip16
cout out 0 100f
vprobe colsrc col dc 0
fcharge 0 charge vprobe 1
ccharge charge 0 1f
lcharge charge 0 1T

* KICK
* 200 nA for 1.5 ns into the common source of column 0, ending kick_end
ikick 0 xstrip.xcol[0].cs pwl(0 0 {kick_end - 1.51n} 0 {kick_end - 1.5n} {kick} {kick_end - 0.01n} {kick} {kick_end} 0)

* HOLD CAPACITANCE
iheld 0 xstrip.xcol[0].h dc 0 ac 0
rheld xstrip.xcol[0].h colsrc 10G noisy=0

* RC
* 10 kohm into 50 fF, apart from the strip, with the same integrator
vrc rcsource 0 dc 0 ac 1
vrcprobe rcsource rcin dc 0
rrc rcin rcout 10k
crc rcout 0 50f
frc 0 rccharge vrcprobe 1
crccharge rccharge 0 1f
lrccharge rccharge 0 1T

.control
* KT/C OF THE RC
noise v(rccharge) vrc dec 50 1k 100G
let kelvin = @rrc[temp] + 273.15
let expected_fc = sqrt(1.380649e-23 * kelvin * 50e-15) * 1e15
let rc_ratio = onoise_total / expected_fc
print expected_fc rc_ratio

* HOLD CAPACITANCE
* SMP stays low until smp_high is set for the transients.
op
set supply = $&v(vdd)
alter iheld ac = 1
ac lin 1 10k 10k
let hold_ff = 1e15 / (2 * pi * 10e3 * mag(v(out)))
set hold_c = $&hold_ff
print hold_ff
alter iheld ac = 0
alterparam smp_high = $supply
reset

* PLAIN SAMPLE
* The kick moves the output by about 1.4 mV, so the transients run at a
* tighter reltol than the operating points need.
option reltol=1e-5
* The switch opens where SMP on the strip's rail falls through 1.0 V. The
* charge is read from 50 ns before the opening to 20 ns after it.
tran 0.1n 2000n 0 0.5n
meas tran opening when v(xstrip.smp_rail)=1.0 fall=1
let charge_start = opening - 50n
let charge_end = opening + 20n
set charge_start = $&charge_start
set charge_end = $&charge_end
set kick_end = $&opening
meas tran charge_plain find v(charge) at=$charge_end
meas tran charge_before_plain find v(charge) at=$charge_start
meas tran out_plain find v(out) at=1990n
set charge_plain = $&charge_plain
set charge_before_plain = $&charge_before_plain
set out_plain = $&out_plain

* KICKED SAMPLE
let kick_end = opening - 0.2n
set kick_end = $&kick_end
alterparam kick = 200n
alterparam kick_end = $kick_end
reset
tran 0.1n 2000n 0 0.5n
meas tran charge_kicked find v(charge) at=$charge_end
meas tran charge_before_kicked find v(charge) at=$charge_start
meas tran out_kicked find v(out) at=1990n
let kick_charge_fc = (charge_kicked - charge_before_kicked) - ($charge_plain - $charge_before_plain)
let kick_predicted_uv = kick_charge_fc / $hold_c * 1e6
let kick_measured_uv = (out_kicked - $out_plain) * 1e6
let kick_ratio = kick_predicted_uv / kick_measured_uv
print kick_charge_fc kick_predicted_uv kick_measured_uv kick_ratio
.endc
.end
