sampled noise of the sample switch into the sampling capacitor, two ways
* The static case of the noise bench: the tgate on, driven from an ideal
* source, into the cap_array. .noise takes the switch's own channel noise.
* The transient replaces it with the bench's seeded random source, sized in
* the same way from the operating-point on-resistance, and samples the
* capacitor every 5 ns, 1000 times.
.param noise_step=0.04n noise_sigma=0
vdd vdd 0 {vdd}
vss vss 0 0
vsource source 0 dc 1.25 ac 1
vkt source a dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
xswitch a b ck ckb vdd vss tgate
xcap b vss cap_array
vck ck 0 {vdd}
vckb ckb 0 0
itest 0 b dc 0
rsense b 0 1e15 noisy=0

.control
* ON-RESISTANCE
alter itest dc = 1n
op
let ron_kohm = (v(b) - v(a)) / 1n / 1000
let kelvin = @rsense[temp] + 273.15
let sigma = sqrt(2 * 1.380649e-23 * kelvin * ron_kohm * 1000 / 0.04e-9)
print ron_kohm
alter itest dc = 0
alterparam noise_sigma = $&sigma
reset

* STATIC NOISE
* The switch pole lies near 700 MHz, so the band runs to 100 GHz.
noise v(b) vsource dec 20 1 100G
let static = onoise_total * 1e6
set ac_value = $&static

* RANDOM SOURCE
tran 0.04n 5003n
linearize v(b)
let held = vector(1000)
let index = 0
while index < 1000
  let position = floor((3e-9 + index * 5e-9) / 0.04e-9 + 0.5)
  let held[index] = v(b)[position]
  let index = index + 1
end
let average = mean(held)
let tran_uv = sqrt(mean((held - average) * (held - average))) * 1e6
let ac_uv = $ac_value
print ac_uv tran_uv
.endc
.end
