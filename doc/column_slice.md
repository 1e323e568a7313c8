# Column slice

The slice samples the column bus onto the 50 fF MIM through the sample switch,
buffers the held level with the five-transistor hv amplifier in unity feedback,
and drives the shared output bus through the read switch. The input pair is
drawn (doc/input_pair.md) and the buffer is sized (doc/sizing.md). The other
leaves, the tiler and the benches are not built yet, and the rules below are
what they must follow.

## Strip ports

The strip takes one sample clock. SMPB is made from SMP in edge_left, and both
phases are driven from there into every slice of the strip, so the skew between
them is set by one pair of matched drivers and not by the customer's wiring.
Charge balancing of the sample switch relies on the dummies switching in step
with the main devices. In the schematic pedestal bench (doc/pedestal.md) at tt
and 1.25 V, SMPB rising 2 ns before SMP falls gives -24.8 mV against -2.8 mV
with aligned edges. Scratch probes gave -5.7 mV for a 0.25 ns lead, and about
-1 mV for SMPB lagging by 0.5 to 2 ns, so the drivers must never let SMPB lead
and may let it lag slightly.

| Port | Direction | Description |
|---|---|---|
| COL[15:0] | input | column buses |
| OUT | output | output bus |
| SMP | input | sample clock, shared |
| RD[15:0], RDB[15:0] | input | read select of each column and its complement |
| IBIAS | input | 1 uA reference current into edge_left |
| VDD, VSS | supply | 3.3 V and ground |

## Bench rules

- The noise bench takes the buffer's .noise with the held node floating in
  band, biased through a noiseless 1 Tohm resistor, not clamped by a source.
  The 8/2 pair gate couples the held node to the common source, which follows
  the output, so a clamped node hides part of the buffer noise. A schematic
  probe at ss and 85 C (buffer of doc/sizing.md, 50 fF held node, 100 fF load)
  gave 371 uV clamped and 464 uV floating, which with 301 uV of kT/C is about
  553 uV against the 500 uV row. With 200 fF at the output the same probe gave
  334 uV floating, about 450 uV in total, so the band-limiting MIM at the buffer
  output is sized from the floating figure.
- The gain, offset and droop benches sample with RD open and OUT preset to the
  opposite end of the range, then close RD, let OUT settle and measure. Every
  slice of a strip samples this way. OUT and RD wiring cross the slice under
  the MIM, and 0.6 fF from OUT to the held node moves a sample by 16 mV.
- The slice benches drive SMP and SMPB from the extracted drivers of edge_left
  loaded by 16 columns, once those drivers exist.
- The crossings are run with the gain-error and settling benches over the
  whole 0.5 to 2.0 V range, not with the shortest bench. A schematic probe at
  ss, -40 C and 2.97 V passes at 1.25 V input (0.90 V across the tail) and
  leaves the tail 0.15 V at 2.0 V input, below its 0.18 V VDSAT, so the
  operating-point bench alone would have hidden the failure. The margin rule
  holds there up to about 1.92 V input.

These cases are rows of signoff/slice.toml (noise_floating,
gain_error_late_read, offset_late_read, pedestal_driven and the crossing rows)
and stand in signoff/pending until their benches exist.
