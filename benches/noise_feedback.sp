buffer noise with the held node floating, without its coupling to the output, and clamped
.include slice_fixture.inc

* A study bench, run by hand with signoff sim. The extracted slice couples the
* held node to the buffer output by 7.17 fF, most of it the 6.3 fF between
* INP and INN inside input_pair. ccancel takes it out again, and a clamped
* held node takes out every path from the output back to it, the pair's gate
* capacitance included.
vsource col 0 dc 1.25 ac 1
vsmp smp 0 0
vsmpb smpb 0 {vdd}
vrd rd 0 {vdd}
vrdb rdb 0 0
vhold hold_bias 0 1.25
rhold xslice.h hold_bias 10G noisy=0
ccancel xslice.h xslice.outb -7.17f

.control
alter ccancel capacitance = 1e-21
noise v(out) vsource dec 20 1 1G
let floating_uv = onoise_total * 1e6
set floating = $&floating_uv
alter ccancel capacitance = -7.17e-15
noise v(out) vsource dec 20 1 1G
let uncoupled_uv = onoise_total * 1e6
set uncoupled = $&uncoupled_uv
alter ccancel capacitance = 1e-21
alter rhold resistance = 1
noise v(out) vsource dec 20 1 1G
let clamped_uv = onoise_total * 1e6
let floating_uv = $floating
let uncoupled_uv = $uncoupled
print floating_uv uncoupled_uv clamped_uv
.endc
.end
