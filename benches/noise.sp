held-sample output noise: sampled kT/C and the buffer with its held node floating
.include slice_fixture.inc

* SWITCH NOISE
* A seeded random source in series with COL carries the thermal noise of the
* sample switch's on-resistance, 4kTR up to 1 / (2 x noise_step), which is far
* above the switch pole. Its sigma is set once R is known. COL is driven
* without the column bus, whose 450 fF on the far side of the switch would
* lower the sampled variance by about a tenth and slow the 0.04 ns steps of
* the transient by far.
.param noise_step=0.04n noise_sigma=0 noise_delay=1
vsource source 0 dc 1.25 ac 1
vkt source kicked dc 0 trrandom(2 {noise_step} {noise_delay} {noise_sigma} 0)

* HOLD GAIN
* Once the switch opens, the buffer moves the common source after the held
* node and pulls the pair's gate charge with it, so a sampled deviation grows
* on its way to the settled output. A 2 mV step 1 ns before the second of
* two otherwise equal samples measures that gain.
.param kick=0
vkick kicked col pwl(0 0 1499n 0 1499.02n {kick})

* CLOCKS
* Tracks for 2.5 ns (about eight time constants of switch and held node),
* opens, holds 1.5 ns and closes again, once every 5 ns. DC values are the
* track state. The edges take 20 ps, not the 1 ns of the other benches: the
* source keeps the noise of the fully-on switch while a slow edge raises its
* resistance, which samples about 0.65 of kT/C instead of all of it.
.param open_at=500n low_for=500n period=1000n
vsmp smp 0 dc {vdd} pulse({vdd} 0 {open_at} 20p 20p {low_for} {period})
vsmpb smpb 0 dc 0 pulse(0 {vdd} {open_at} 20p 20p {low_for} {period})
vrd rd 0 {vdd}
vrdb rdb 0 0

* HELD NODE BIAS
* In hold the held node floats in band on a noiseless 10 Gohm from 1.25 V, so
* the pair's gate coupling is kept and the node's leakage moves it only a few
* mV. itest measures the switch on-resistance in track.
vhold hold_bias 0 1.25
rhold xslice.h hold_bias 10G noisy=0
itest 0 xslice.h dc 0

.control
* ON-RESISTANCE
alter itest dc = 1n
op
let ron_kohm = (v(xslice.h) - v(col)) / 1n / 1000
let celsius = @rhold[temp]
let kelvin = celsius + 273.15
let sigma = sqrt(2 * 1.380649e-23 * kelvin * ron_kohm * 1000 / 0.04e-9)
let hold_gohm = @rhold[resistance] / 1e9
print ron_kohm celsius hold_gohm
set supply = $&v(vdd)
set source_sigma = $&sigma
alter itest dc = 0
alterparam kick = 2m
reset

* HOLD GAIN
tran 0.5n 2000n
meas tran held_plain find v(xslice.h) at=501.5n
meas tran held_kicked find v(xslice.h) at=1501.5n
meas tran out_plain find v(out) at=990n
meas tran out_kicked find v(out) at=1990n
let hold_gain = (out_kicked - out_plain) / (held_kicked - held_plain)
print hold_gain
set gain = $&hold_gain

alterparam kick = 0
alterparam noise_sigma = $source_sigma
alterparam noise_delay = 0
alterparam open_at = 2.5n
alterparam low_for = 1.5n
alterparam period = 5n
reset

* SAMPLED KT/C
* Held node at the end of each hold, on a 0.04 ns grid
tran 0.04n 2003n
linearize v(xslice.h)
let held = vector(400)
let index = 0
while index < 400
  let position = floor((3.96e-9 + index * 5e-9) / 0.04e-9 + 0.5)
  let held[index] = v(xslice.h)[position]
  let index = index + 1
end
let ktc_mean = mean(held)
let ktc_held_uv = sqrt(mean((held - ktc_mean) * (held - ktc_mean))) * 1e6
let ktc_uv = ktc_held_uv * $gain
print ktc_held_uv ktc_uv
set ktc = $&ktc_uv

* BUFFER NOISE
* Each analysis opens a plot of its own, so figures are carried across in
* variables.
alter vsmp dc = 0
alter vsmpb dc = $supply
op
let hold_v = v(xslice.h)
let hold_shift_mv = (hold_v - 1.25) * 1000
print hold_v hold_shift_mv
set shift = $&hold_shift_mv
noise v(out) vsource dec 20 1 1G
let buffer_uv = onoise_total * 1e6
if abs($shift) le 10
  let total_uv = sqrt($ktc * $ktc + buffer_uv * buffer_uv)
  print buffer_uv total_uv
else
  echo "noise run void: the held node moved more than 10 mV from 1.25 V"
end
.endc
.end
