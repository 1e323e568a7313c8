* Charge probe and analyses of the noise benches. The deck that includes it
* drives vcol, vsmp and vlevel, ties the held node of the measured column to
* held through eheld, feeds it from iheld, and biases every held node.

* The default pivot tolerance refuses the pivots of the 10 Gohm held nodes, so
* the operating point falls back on a transient that leaves those nodes where
* they started (0.78 V off at ff_cold). KLU finds it, but ngspice's noise
* analysis does not run on KLU.
.options pivtol=1e-20

* SAMPLED CHARGE
* Every charge that the held net takes in while tracking comes through the
* switch and COL, and the opening freezes it. vprobe reads that current, and
* the noiseless integrator turns it into charge, 1 V for 1 fC. lcharge keeps
* the integrator at 0 V in the operating point and resonates near 5 Hz, far
* below the band.
vprobe colsrc col dc 0
fcharge 0 charge vprobe 1
ccharge charge 0 1f
lcharge charge 0 1T

.control
op
set supply = $&v(vdd)
set worst = 0
set void = 0
foreach input 0.5 1.25 2.0
  alter vcol dc = $input
  alter vlevel dc = $input

  * TRACK
  alter vsmp dc = $supply
  noise v(charge) vcol dec 20 1k 100G
  let charge_fc = onoise_total
  set charge = $&charge_fc

  * HOLD
  alter vsmp dc = 0
  alter iheld ac = 1
  op
  let shift_mv = (v(held) - $input) * 1000
  set shift = $&shift_mv
  ac lin 1 10k 10k
  let hold_ff = 1e15 / (2 * pi * 10e3 * mag(v(out)))
  set hold_c = $&hold_ff
  alter iheld ac = 0
  noise v(out) vcol dec 20 1k 100G
  let hold_uv = onoise_total * 1e6
  let sampled_uv = $charge / $hold_c * 1e6
  let total_uv = sqrt(sampled_uv * sampled_uv + hold_uv * hold_uv)
  echo "input $input V: held node shift $shift mV, hold capacitance $hold_c fF, sampled $&sampled_uv uV, hold $&hold_uv uV, total $&total_uv uV"
  if abs($shift) > 10
    set void = 1
  end
  if total_uv > $worst
    set worst = $&total_uv
    set worst_sampled = $&sampled_uv
    set worst_hold = $&hold_uv
    set worst_input = $input
  end
end

if $void
  echo "noise run void: a held node moved more than 10 mV from its level"
else
  let total_uv = $worst
  let sampled_uv = $worst_sampled
  let hold_uv = $worst_hold
  let input_v = $worst_input
  print input_v sampled_uv hold_uv total_uv
end
.endc
