droop estimate from the current that holds the held node
.include column_bus.inc
.include slice_fixture.inc
.include bus_fixture.inc
vcol bus col 0

* The sample switch is open and COL sits at the other end of the range. A
* source holds the held node at 0.5 V and then at 2.0 V. Its current times
* 100 us over the node's capacitance, taken from the same source at 10 kHz,
* is the droop that the node would show.
vsmp smp 0 0
vsmpb smpb 0 {vdd}
vrd rd 0 {vdd}
vrdb rdb 0 0
vpix pix 0 2.0
vhold xslice.h 0 dc 0.5 ac 1

.control
* Each analysis opens a plot of its own, so the figures are carried across in
* variables.
op
set current_low = $&i(vhold)
ac lin 1 10k 10k
let cap = abs(imag(i(vhold))) / (2 * pi * 10e3)
set cap_low = $&cap
alter vhold dc = 2.0
alter vpix dc = 0.5
op
set current_high = $&i(vhold)
ac lin 1 10k 10k
let cap = abs(imag(i(vhold))) / (2 * pi * 10e3)
set cap_high = $&cap
let current_low_pa = $current_low * 1e12
let current_high_pa = $current_high * 1e12
let cap_low_ff = $cap_low * 1e15
let cap_high_ff = $cap_high * 1e15
let low_mv = $current_low / $cap_low * 100e-6 * 1000
let high_mv = $current_high / $cap_high * 100e-6 * 1000
let estimate_mv = max(abs(low_mv), abs(high_mv))
print current_low_pa cap_low_ff current_high_pa cap_high_ff low_mv high_mv estimate_mv
.endc
.end
