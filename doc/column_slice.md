# Column slice

The slice samples the column bus onto the 50 fF MIM through the sample switch,
buffers the held level with the five-transistor hv amplifier in unity feedback,
and drives the shared output bus through the read switch. Two more 50 fF arrays
at the buffer output limit its noise bandwidth (second-review case 1 below).
Every leaf is drawn, the slice and the 16-column strip are tiled and clean in
DRC, LVS and extraction, and the benches are not built yet.

## Floor plan

The tiler (tcl/cells/column_slice.tcl) places the leaves at the offsets of
coitile::slice_plan (tcl/lib/floorplan.tcl) and a wiring cell drawn from the
same plan (tcl/cells/column_slice_wiring.tcl). The offsets come from the drawn
leaves and the rule values, so a change of one leaf moves every row above it.
Rows from the bottom, from `make mag` on this revision:

| Part | Cell | x (um) | y (um) | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|---|---|---|
| read switch | tgate | 6.97 to 11.30 | 0.30 to 5.30 | 4.33 | 5.00 | 21.7 |
| load mirror | load_mirror | 0.36 to 10.54 | 5.92 to 11.86 | 10.18 | 5.94 | 60.5 |
| input pair | input_pair | 2.88 to 11.52 | 12.48 to 29.70 | 8.64 | 17.22 | 148.8 |
| tail | tail_source | 4.29 to 11.71 | 31.50 to 38.61 | 7.42 | 7.11 | 52.8 |
| sample switch | tgate | 0.70 to 5.03 | 39.23 to 44.23 | 4.33 | 5.00 | 21.7 |
| sampling capacitor | cap_array | 1.90 to 11.76 | 24.30 to 29.53 | 9.86 | 5.23 | over the pair |
| band-limiting capacitors | 2 x cap_array | 1.90 to 11.76 | 12.70 to 23.53 | 9.86 | 2 x 5.23 | over the pair |

The slice is 12 by 44.23 um, 530.76 um2 (signoff's area figure, which
tools/footprint.tcl compares with the tiler's own box after every sign-off
run). The gaps between rows are rule values: 0.62 um from an n-well to a P+
tap (NW.f1) and 1.8 um between the pair's well on CS and the tail's well on
VDD (NW.b1). The kit's deck, as signoff runs it, traces well nets through
transistor channels and so never sees the second one, so tools/structure.py
checks it on the slice with the channels cut. Every hv leaf keeps its
thick-oxide marker 0.43 um inside the slice sides, so that neighbouring
slices stand the 0.86 um of TGO.e apart.

The three capacitor arrays lie over the pair and the load on Metal5 to
TopMetal1. Their bottom plates are VSS and shield the held node from the
wiring below. Each top plate leaves its array on TopMetal1 to a TopVia1
landing beyond the MIM (the held node in the well gap above the pair, the
buffer output over the load) and comes down a via stack.

## Wiring

| Net | Route |
|---|---|
| COL | Metal3 from the top edge at x = 0.85 um to A of the sample switch |
| held node | B of the sample switch, Metal3 down over the tail to INP of the pair, and the sampling capacitor |
| CS | Metal2 through the well gap from the tail drain to the pair |
| DP, DN | Metal2 from the pair to the load mirror |
| buffer output | load D2 on Metal3, strapped to INN of the pair at its bottom and to A of the read switch, and the two band-limiting arrays |
| VDD, VSS | Metal4 rails, joined by Metal3 spines at x = 11.8 um (VDD) and 0.5 um (VSS) |
| SMP, SMPB, VBP, OUT | Metal4 rails across the pitch, so that slices abut without routing |
| RD, RDB | Metal2 and Metal3 from the bottom edge to the read switch |

## Strip

column_strip16 places 16 slices by abutment, edge_left (the bias branch) 0.8 um
left of the first and edge_right (a well tie and a substrate tie) 0.8 um right
of the last, with a wiring cell that brings VBP, VDD and VSS of the edge cells
to the Metal4 rails. The strip's box is 208.97 by 44.23 um in the tiler's
drawing, and signoff's area figure is 9311.2 um2, because the thick-oxide
marker of the edge cells reaches past their drawn edges. Its ports are COL[15:0],
RD[15:0] and RDB[15:0] at the bottom and top edges of each slice, and OUT,
SMP, SMPB, IBIAS, VDD and VSS.

The schematics of the slice and the strip are xschem drawings in xschem/,
netlisted by `make` (build/xschem/) and compared by signoff's LVS with the
tiled layout. They share no code with the tiler.

## Area

The pair and its 1.8 um well gap take 19 of the 44.23 um. The bottom row
leaves 6.97 um beside the read switch empty, and the top row 6.97 um beside
the sample switch. A narrower load mirror (its two 8 um gates along y) beside
the read switch would save about 5 um of height, near 60 um2 a column. We
have not drawn it.

## Strip clock rule

The strip is to take one sample clock. SMPB is made from SMP in edge_left, and both
phases are driven from there into every slice of the strip, so the skew between
them is set by one pair of matched drivers and not by the customer's wiring.
Charge balancing of the sample switch relies on the dummies switching in step
with the main devices. In the schematic pedestal bench (doc/pedestal.md) at tt
and 1.25 V, SMPB rising 2 ns before SMP falls gives -24.8 mV against -2.8 mV
with aligned edges. Scratch probes gave -5.7 mV for a 0.25 ns lead, and about
-1 mV for SMPB lagging by 0.5 to 2 ns, so the drivers must never let SMPB lead
and may let it lag slightly.

Until those drivers are drawn the strip takes SMP and SMPB as two ports, and
the pedestal_driven row stays pending.

| Port | Direction | Description |
|---|---|---|
| COL[15:0] | input | column buses |
| OUT | output | output bus |
| SMP, SMPB | input | sample clock and its complement, shared |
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
