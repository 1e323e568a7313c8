# Column slice

The slice samples the column bus onto the 50 fF MIM through the sample switch,
buffers the held level with the five-transistor hv amplifier in unity feedback,
and drives the shared output bus through the read switch. Two more 50 fF arrays
at the buffer output limit its noise bandwidth (second-review case 1 below).
Every leaf is drawn, the slice and the 16-column strip are tiled and clean in
DRC, LVS and extraction, and the settling, supply, gain and pedestal rows are
measured on the extracted slice, as are offset over 40 mismatch samples,
noise and droop. The strip is clocked by its own drivers in edge_left, and
its pedestal, clock skew and a read of all sixteen columns are measured on
the extracted strip.

## Floor plan

The tiler (tcl/cells/column_slice.tcl) places the leaves at the offsets and
orientations of coitile::slice_plan (tcl/lib/floorplan.tcl) and a wiring cell
drawn from the same plan (tcl/cells/column_slice_wiring.tcl). The offsets come
from the drawn leaves and the rule values, so a change of one leaf moves every
row above it. This is candidate C8 of the area study (doc/area.md). Rows from
the bottom, from `make mag` on this revision:

| Part | Cell | Orientation | x (um) | y (um) | Width (um) | Height (um) |
|---|---|---|---|---|---|---|
| read switch | tgate | turned, B at the bottom | 0.70 to 5.70 | 0.30 to 4.63 | 5.00 | 4.33 |
| sample switch | tgate | turned and flipped, B at the top | 0.70 to 5.70 | 4.93 to 9.26 | 5.00 | 4.33 |
| tail | tail_source | turned | 4.67 to 11.78 | 0.30 to 7.72 | 7.11 | 7.42 |
| load mirror | load_mirror | as drawn | 0.70 to 10.88 | 10.67 to 16.61 | 10.18 | 5.94 |
| input pair | input_pair | as drawn | 3.22 to 11.86 | 17.23 to 31.45 | 8.64 | 14.22 |
| sampling capacitor | cap_array | | 1.90 to 11.76 | 13.12 to 18.35 | 9.86 | 5.23 |
| band-limiting capacitors | 2 x cap_array | | 1.90 to 11.76 | 19.12 to 29.95 | 9.86 | 2 x 5.23 |

The slice is 12 by 32.90 um, 394.8 um2 (signoff's area figure, which
tools/footprint.tcl compares with the tiler's own box after every sign-off
run). Both switches are turned a quarter, so that their substrate taps face
the left side and their n-wells the tail. The n-wells of the two switches
and the tail are all on VDD and merge, and the tail's N+ ring stands one
diffusion space (0.21 um) beside the switches' N+ taps, which it ties on
Metal1. The load mirror's ring stands 1.41 um above the switches instead of
the 0.62 um of NW.f1. At any smaller gap the thick-oxide markers that GDS
output joins across the two leaves leave notches under TGO.e (0.86 um), which
the kit's maximal deck finds. The pair's well on CS stands 0.62 um above the
load's ring, and 3.36 um from the pair wells of the neighbouring slices. The
kit's deck, as signoff runs it, traces well nets through transistor channels
and so sees all these wells as one net, so tools/structure.py checks NW.b1
with the channels cut on the slice and on the strip.

The three capacitor arrays lie over the load and the pair on Metal5 to
TopMetal1. Their bottom plates are VSS and shield the held node from the
wiring below. The sampling array sits lowest, with its TopVia1 landing on
the held node below it, clear of the VSS rail. The band-limiting arrays lie
over the pair and land on the pair's INN line above them. The output
landing keeps 1.6 um above the top array (31.55 um) and 1.35 um below the top
edge. With the 8/1.5 um pair that landing lies above the pair's top edge
(31.45 um), so the arrays set the slice's height, and the INN line continues
on Metal2 from the pair's top edge up to the landing.

## Wiring

| Net | Route |
|---|---|
| COL | Metal3 from the top edge at x = 0.25 um down the left side, under a VSS spine on Metal4, to A of the sample switch |
| held node | B of the sample switch, Metal3 up past the load to the sampling array's landing and to INP of the pair below its lowest A unit |
| CS | Metal3 from the tail's drain line, past the load, to the pair's CS line below its drain joins |
| DP, DN | Metal2 from the pair to the load mirror |
| buffer output | load D2 on Metal3, INN of the pair on Metal2 down beside the load, both joined on a Metal2 link under the load that reaches A of the read switch on Metal3, and the two band-limiting arrays |
| VDD, VSS | Metal4 rails. VDD is tied on the tail's ring, which the switches' N+ taps meet. VSS is tied on the load's ring, which the switches' substrate taps meet on Metal1 |
| SMP, SMPB, VBP, OUT | Metal4 rails across the pitch, so that slices abut without routing |
| RD, RDB | Metal2 and Metal3 from the bottom edge to the read switch |
| shields | VSS on Metal3 beside COL and along the right side over the pair, and a second VDD rail between VBP and the clocks |

The rails, from the bottom, are OUT (0.45 um), VDD (1.07 um), VBP
(1.82 um), the second VDD rail (2.62 um), SMPB (5.10 um), SMP (5.90 um) and
VSS (10.82 um). Both clock rails meet the sample switch's gate lines over its
A side, below the metal of the held node, and stand away from VBP. In a first
drawing VBP lay 1.5 um from SMP with nothing between, the extracted
coupling from SMP to VBP was 0.33 fF a slice against 0.01 fF in C0, and the
pedestal through the strip's drivers came to 8.3 mV at ff_cold.

COL runs the height of the slice, and the extractor takes side coupling
within 8 um (sidehalo of the kit's extraction deck). Without the Metal3
shields COL coupled 0.31 fF to the held node, mostly to the pair's INP line,
and the next column's COL as much from the right, and the coupling row read
0.0056 V/V at ff_cold against 0.005. With the shields the extracted
coupling is 0.21 fF.

The pedestal is set by the difference of the couplings from SMPB and SMP
onto the held node, because the two phases switch in opposite directions.
The held node carries a second Metal2 pad on B of the sample switch,
between the gate lines of its two dummies, at the height where SMPB couples
0.235 fF and SMP 0.221 fF. With SMP 0.071 fF below SMPB, the pedestal at
1.25 V was near zero but the driven pedestal reached 6.2 mV, because the
drivers' SMPB lags SMP. With SMP 0.028 fF above SMPB the driven pedestal was
within 2.6 mV but the pedestal at 1.25 V reached -5.6 mV. The pad's
height is set for the 8/1.5 um pair: 0.03 um lower, the driven pedestal at
ff, 85 C, 2.97 V with fast passives read 5.03 mV, and 0.1 um lower 5.47 mV
(fault held_pad_low), against 4.75 mV as drawn and the 5 mV of its row.

## Strip

column_strip16 places 16 slices by abutment, edge_left 0.8 um left of the
first and edge_right (a well tie and a substrate tie) 0.8 um right of the
last, with a wiring cell that brings VBP, VDD, VSS and the two clock phases
of edge_left to the Metal4 rails. edge_left holds the bias branch at its top
and the sample clock drivers below it. It is 13.37 by 27.09 um in the tiler's
drawing (377.3 um2 by signoff's figure) and reaches from 5.81 um to the top
of the strip. The strip's box is 208.97 by 33.56 um (from -0.66 um, where
edge_right's substrate tie ends, to 32.90 um), and signoff's area
figure is 7128.8 um2, because the thick-oxide marker of the edge cells
reaches past their drawn edges.

| Port | Direction | Place | Description |
|---|---|---|---|
| COL[15:0] | input | top edge of each slice | column buses |
| OUT | output | Metal4 rail, left end | output bus |
| SMP | input | edge_left, Metal2 at y = 5.81 um | sample clock, high while the slices track |
| RD[15:0], RDB[15:0] | input | bottom edge of each slice | read select of each column and its complement |
| IBIAS | input | edge_left, Metal2 at the top edge | 1 uA reference current |
| VDD, VSS | supply | Metal4 rails, left end | 3.3 V and ground |

The strip has no SMPB port. The drivers in edge_left make both phases from
SMP and drive the SMP and SMPB rails of the slices, which are internal nets
of the strip (SMP_RAIL and SMPB_RAIL in xschem/column_strip16.sch). The
slice keeps SMP and SMPB as ports.

The schematics of the slice and the strip are xschem drawings in xschem/,
netlisted by `make` (build/xschem/) and compared by signoff's LVS with the
tiled layout. They share no code with the tiler.

## Area

The first slice (C0) stacked its five rows to 44.23 um (530.8 um2), with
about 7 um of each switch row empty. The area study in doc/area.md compares
the floor plans, and this slice is its candidate C8 with an 8/1.5 um pair,
394.8 um2, which meets the 420 um2 row area_target. The study's hand model
lets the pair set the height and gives C8 31.45 um, where the drawn slice is
32.90 um high because the capacitor arrays set it. The hand analysis there
picks C9, the same floor plan with a pair of two 3.4/1.5 um fingers, at
332.3 um2. C9 is not drawn in this revision.

## Sample clock drivers

Charge balancing of the sample switch relies on the dummies switching in
step with the main devices, so the skew between SMP and SMPB is set inside
the strip and not by the customer's wiring. At 0.5 V input the NMOS main
device should be off before SMPB turns the NMOS dummy on, which favours a
late SMPB. At 2.0 V the PMOS main device should be off before SMP turns the
PMOS dummy on, which favours an early one. The row clock_skew holds SMPB
rising through 1.0 V below the supply 0 to 0.5 ns after SMP falls through
1.0 V, at every corner.

The drivers are three hv inverters in a chain (tcl/cells/clock_driver.tcl,
sizes in sizing/sizes.tcl). The input inverter buffers the strip's SMP, the
smp inverter drives the SMP rail, and the smpb inverter drives the SMPB rail
from the SMP rail. SMPB therefore starts to rise only once SMP has fallen
through the smpb inverter's threshold, and its lag follows the rail's own
edge at every corner. Every device has the minimum length (0.45 um NMOS,
0.4 um PMOS) and one finger.

| Stage | Input | Output | NMOS W (um) | PMOS W (um) |
|---|---|---|---|---|
| input | SMP | INVERTED | 1.0 | 2.0 |
| smp | INVERTED | SMP rail | 0.8 | 1.2 |
| smpb | SMP rail | SMPB rail | 0.8 | 5.0 |

Each rail carries the switch gates of the 16 slices and about 4 fF of
wiring in each slice, besides the strip's own wiring. The SMP rail also
carries the smpb inverter's input. The smp inverter is small on purpose. A slow SMP
fall keeps the 0.5 V end of the range near the pedestal of the 1 ns edges
for which the dummies were sized, and the wide PMOS of the smpb inverter
brings SMPB up inside the window. In the schematic probe the falling SMP and
the rising SMPB cross near 0.95 V at all three corners.

We first drew the usual pair of parallel chains, three inverters to SMPB and
two with an always-on pass gate to SMP, with the lag set by a weak inverter
in the SMPB chain. A schematic probe with 16 extracted slices put the
crossing at 1.41 V at tt and 1.55 V at ff and -40 C, because the lag was a
small difference of two longer delays and did not scale with the edges. The
pedestal at 0.5 V was then -5.4 mV at tt and -6.3 mV at ff and -40 C, over
the 5 mV of the pedestal_driven row.

benches/pedestal_driven.sp runs the extracted column_strip16 from an ideal
1 ns SMP at the strip's port, with the column bus on column 15 and the other
columns at 1.25 V with RD open. It takes the skew on the strip's rails.
The figures are from `signoff run signoff/slice.toml` on commit 3ace181.

| Figure | Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| skew_ns | clock_skew | 0 to 0.5 ns | 0.219 | 0.272 | 0.155 |
| driven_max_mv | pedestal_driven | 5 mV max | 2.92 | 2.67 | 3.51 |
| driven_max_mv | pedestal_driven_stretch | 2 mV max (stretch) | 2.92 | 2.67 | 3.51 |
| low_mv (0.5 V) | | | +0.40 | -0.14 | +1.33 |
| high_mv (2.0 V) | | | +2.92 | +2.67 | +3.51 |

At ff, 85 C, 2.97 V with fast passives, the row pedestal_driven_ff_hot_low
reads 4.75 mV against 5 mV (-0.21 mV at 0.5 V, +4.75 mV at 2.0 V, skew
0.280 ns). The driven pedestal misses the 2 mV stretch row at every corner,
by most at ff_cold. It is largest at 2.0 V input, where the PMOS dummy on
SMP turns on while the main PMOS, on the later SMPB, still conducts.

Both sample edges of a run give the same skew within 6 ps. The bench takes
the worse edge as the one nearer an end of the window and prints the
smaller and the larger skew as skew_min_ns and skew_max_ns.

## Strip read

benches/strip_read.sp runs the extracted column_strip16 as a customer
clocks it. It is written by benches/strip_read.tcl (`make benches`, and
`make test` compares the two). Every column's COL is an ideal source, even
columns at 0.5 V and odd columns at 2.0 V, so that neighbours always hold
opposite ends of the range. SMP tracks for 1000 ns and falls at the strip's
port, and every COL moves to the other end 100 ns later. From 200 ns after
the sample the columns are read in turn, column 0 first, each for a read
slot of 1000 ns with RD closed for 990 ns of it, onto the shared OUT with
100 fF. OUT is taken 20 ns before each slot ends. A second frame swaps the
levels, so every column is sampled at both ends. The run lasts 34.6 us.

The gain error of a column is its end-point error between the two frames,
and its offset is the larger distance of its two reads from their own
inputs. strip_read.gain_error_pct and strip_read.offset_mv are the worst
columns, held by the rows strip_gain_error (1% max) and strip_offset (20 mV
max). The bench also prints the worst columns' numbers. Each read therefore
carries the pedestal through the drivers, the coupling of every COL move
onto the held nodes, the previous column's level on OUT, and the clock
rails' kick into all sixteen columns at once.

From `signoff run signoff/slice.toml` on commit 3ace181
(build/signoff/slice/spec/values.csv):

| Figure | Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain_error_pct | strip_gain_error | 1.0% max | 0.821 | 0.727 | 0.991 |
| offset_mv | strip_offset | 20 mV max | 10.31 | 8.42 | 13.14 |

The strip gain error at ff_cold keeps 0.9% of its limit. A shorter pair
lowers the loop gain and raises it (1.019% with an 8/1 um pair). On C0 (commit
97207c0) it was 0.75% there, and the COL coupling of this floor plan (below)
accounts for most of the rise. We have not separated the shares of the
drivers' skew, the COL sources and the shared OUT.

## Benches

Every bench is a [[bench]] entry of signoff/slice.toml and runs on the
netlists that signoff extracts. They share one fixture
(benches/slice_fixture.inc), which follows the standard bench conditions of
the plan:

- The slice, edge_left and the pixel array each have their own 3.3 V source,
  so that the current of the slice's VDD source is the slice's alone.
  IBIAS is an ideal 1 uA into the extracted edge_left.
- COL is the near end of 240 extracted bus_segment cells
  (benches/column_bus.inc, written by benches/column_bus.tcl). A 5.3 ohm
  resistor joins neighbouring segments, because the extracted segment has no
  wire resistance. The far segment's row select is on and passes the pixel,
  an ideal source with 1 ns edges. The other 239 row selects are off, with
  their pixels at 1.25 V.
- OUT carries 100 fF. SMP, SMPB, RD and RDB are ideal 3.3 V sources with 1 ns
  edges, and SMPB switches at the same instant as SMP.

| Bench | What it does | Figures |
|---|---|---|
| settling | tracks a 0.5 to 2.0 V pixel step and back, RD closed | settling.t99_ns, the later edge's last exit from 0.7% of 1.5 V about its final value |
| supply | operating point at 1.25 V, with a second slice whose tail gate sits at VDD | supply.idd_ua, supply.itail_ua (the first less the second slice's leakage) |
| gain | samples 0.5 and 2.0 V with RD closed, then again with RD open and OUT preset to the other end; COL moves to the other end 100 ns after SMP falls | gain.error_pct, gain.late_read_error_pct |
| pedestal | samples 0.5 and 2.0 V with COL held, and compares OUT 1 us after SMP falls with OUT 10 ns before | pedestal.max_mv, pedestal.slope_pct |
| pedestal_driven | the pedestal bench on the extracted strip, clocked by its own drivers from SMP (see the drivers above) | pedestal_driven.driven_max_mv, pedestal_driven.skew_ns |
| strip_read | the extracted strip samples all 16 columns together and reads them in turn (see Strip read above) | strip_read.gain_error_pct, strip_read.offset_mv |
| coupling | a 1.5 V COL step 500 ns after SMP falls, up after a 0.5 V sample and down after a 2.0 V one | coupling.per_v, the mean of both |
| supply_tran | averages the supply current over 2 us of hold | supply_tran.idd_avg_ua |
| linear | 20 mV pixel steps about 1.25 V | linear.tau_ns, the time to 63.2%, worse edge |
| slew | the full-range step, slope between 20% and 80% | slew.v_per_us, lower edge |
| gain_track | .dc of the pixel at 0.5 and 2.0 V in track mode | gain_track.signed_error_pct |
| offset | samples 1.25 V with RD closed, COL moving up (vos_mv) and then down after SMP falls, and twice more with RD open and OUT preset to 0.5 and 2.0 V | offset.vos_mv, offset.vos_abs_mv (worse direction), offset.late_read_mv |
| offset_track | operating point in track mode at 1.25 V, on the same seeds | offset_track.vos_mv |
| noise | sixteen extracted slices on edge_left: the charge through the sample switch in track over the hold capacitance, added in power to the buffer's .noise at OUT in hold, 1 kHz to 100 GHz, worst of 0.5, 1.25 and 2.0 V (see Noise) | noise.sampled_uv, noise.hold_uv, noise.total_uv |
| noise_strip | the same on the extracted strip (signoff/slice_noise.toml, also at the two hot crossings with fast passives) | noise_strip.total_uv |
| noise_check | the noise bench's probe on a 10 kohm, 50 fF RC, and a 200 nA, 1.5 ns kick into CS ending 0.2 ns before the opening, on the extracted strip at tt | noise_check.rc_ratio, noise_check.kick_ratio |
| noise_rc | the tgate on into the cap_array, .noise against a seeded random source sized from the on-resistance, 1000 samples | noise_rc.ac_uv, noise_rc.tran_uv |
| noise_again | the noise bench once more at tt | noise_again.total_uv |
| droop | holds 0.5 V and 2.0 V for 100 us with COL at the other end | droop.mv_100us |
| droop_hold | holds the held node at 0.5 V and 2.0 V from a source, current and 10 kHz capacitance | droop_hold.estimate_mv |

The second supply operating point needs its output held at 1.25 V. With no
tail current the buffer output floats, ngspice's operating point then falls
back on a transient, and the charging currents of the floating nodes read
0.37 uA as leakage at tt.

## Confirmations

The benches after gain confirm the primary ones, and tools/confirm.tcl
(`make confirm`, run by CI after the sign-off) compares them at every corner
from build/signoff/slice/report.json, the spec/values.csv beside it and the
hand analysis in build/sizing/model.tcl. It exits non-zero on a disagreement
or on any missing figure or corner.

| Pair | Confirming figure | Tolerance |
|---|---|---|
| settling | (1.5 V - SR tau) / SR + tau ln(SR tau / 10.5 mV), with SR from slew and tau from linear | 20% |
| supply_current | supply_tran.idd_avg_ua | 5% |
| tail_current | the hand value, IBIAS times the tail's W/L over the bias diode's (doc/sizing.md) | 10% |
| gain_error | track-mode gain error plus the pedestal slope less 2 x 100% x coupling | 0.1 percentage point |
| settling at tt | the hand settling model of doc/sizing.md | 20% |
| offset_sample, each of the 40 samples | offset_track on the same seed plus pedestal_mid plus 0.75 V times the coupling | 1 mV |
| noise_static (.noise of the static switch and array) | noise_random (the random source on the same case) | 10% |
| noise at tt | noise_repeat, a second run | equal |
| the noise bench's charge method | noise_method_rc, sqrt(kTC) of an RC, and noise_method_kick, a kick into CS | 1% and 5%, rows of signoff/slice.toml |
| droop | droop_hold | factor of 2 |

The plan combined the two settling figures as 1.5 V / SR + 4.96 tau. That sum
counts the linear part twice, because the slew time already covers the whole
step. At tt it gives 628 ns against 464 ns from the settling bench, 35% over,
so the tool takes the linear settling from the error at which slewing ends,
SR tau, instead. The hand model in sizing/settling.tcl uses the same form.

## Measured figures

From `signoff run signoff/slice.toml` on commit 3ace181 (build/signoff/slice/spec/values.csv).
Crossings run the settling and gain benches over the whole 0.5 to 2.0 V
range. The noise figures of the strip are under Noise.

| Row | Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| settling | Settling (ns) | 1000 max | 465 | 498 | 434 |
| supply_current | Supply current a column (uA) | 2.0 max | 1.127 | 1.127 | 1.127 |
| tail_current | Tail current (uA) | 0.5 to 2.0 | 1.002 | 1.002 | 1.002 |
| gain_error | Gain error (%) | 1.0 max | 0.57 | 0.52 | 0.65 |
| gain_error_late_read | Gain error, late read (%) | 1.0 max | 0.57 | 0.52 | 0.65 |
| offset_late_read | Offset, late read (mV) | 20 max | 6.53 | 6.11 | 6.73 |
| noise | Noise (uV rms) | 500 max | 429.6 | 448.0 | 403.7 |
| pedestal | Pedestal, worse of 0.5 and 2.0 V (mV) | 2.0 max (stretch) | 3.89 | 3.88 | 3.59 |
| pedestal_mid | Pedestal at 1.25 V (mV) | -5 to 5 | -3.21 | -2.95 | -3.92 |
| droop | Droop over 100 us (mV) | 1.0 max (stretch) | 0.034 | 0.750 | 0.090 |
| pedestal_slope | Pedestal slope (%) | -0.5 to 0.5 | +0.261 | +0.266 | +0.231 |
| coupling | COL coupling (V/V) | 0.005 max | 0.0035 | 0.0032 | 0.0038 |
| supply_current_held | Supply current a column over a hold (uA) | 2.0 max | 1.127 | 1.127 | 1.127 |
| settling_linear | Linear time constant (ns) | 201 max | 38.8 | 47.2 | 30.9 |
| settling_slew | Slew rate (V/us) | 1.5 min | 3.62 | 3.47 | 3.78 |
| gain_error_track | Track-mode gain error (%) | -1.0 to 1.0 | -0.138 | -0.149 | -0.126 |
| noise_static | Switch into array, .noise (uV rms) | 500 max (stretch) | 280 | 293 | 258 |
| noise_random | Switch into array, random source (uV rms) | 500 max (stretch) | 275 | 283 | 253 |
| droop_hold | Droop from the holding current (mV) | 1.0 max (stretch) | 0.033 | 0.761 | 0.084 |

The supply current a column is the slice's pin (1.002 uA) and one sixteenth
of the edge cell's 2.0 uA (IBIAS and the bias diode's branch, with the idle
clock drivers adding picoamps).

| Crossing | Row | Limit | Figure |
|---|---|---|---|
| ss, -40 C, 2.97 V | settling_ss_cold_low | 1000 ns max | 470 ns |
| ss, -40 C, 2.97 V | gain_error_ss_cold_low | 1.0% max | 0.51% |
| ff, 85 C, 2.97 V | settling_ff_hot_low | 1000 ns max | 465 ns |
| ff, 85 C, 2.97 V | gain_error_ff_hot_low | 1.0% max | 0.59% |
| ff, 85 C, 2.97 V, fast passives | pedestal_driven_ff_hot_low | 5 mV max | 4.75 mV |
| ff, 85 C, 2.97 V, fast passives | noise_ff_hot_low (signoff/slice_noise.toml) | 500 uV max | 497.6 uV |
| ss, 85 C, 3.3 V, fast passives | noise_ss_hot_fast (signoff/slice_noise.toml) | 500 uV max | 492.1 uV |

The pedestal misses the 2 mV stretch row at every corner. The dummies were
sized on the schematic bench of doc/pedestal.md, with an ideal source on A, where the worst case was 3.0 mV. The extracted slice
sees the column bus on A and 0.221 fF from SMP and 0.235 fF from SMPB to the
held node in its wiring, balanced as described under Wiring. The COL
coupling of 0.0032 to 0.0038 V/V, against 0.0023 to 0.0028 V/V on C0, comes
from the 0.21 fF that the extraction finds from COL to the held node (0.15 fF
on C0), most of it along the 29 um of COL beside the pair. In the gain
confirmation it enters as 2 x 100% x the coupling, 0.76 percentage points of
the gain error at ff_cold.

## Offset

The offset rows come from 40 mismatch samples at tt, with signoff's fixed
seeds. Each sample of the offset bench holds 1.25 V and then moves COL, so
the held output carries the pair and load mismatch, the pedestal and the COL
coupling. Over the 40 samples the held output less input
(COL moving up) has a mean of -0.28 mV and a sigma of 2.23 mV, so the offset row
reads 6.4 mV for the mean plus 3 sigma and -7.0 mV for the mean less 3 sigma,
against 20 mV. With COL moving down the held output sits 1.5 V times the
coupling lower, and offset_each, the worse of the two directions in each
sample, reaches 10.67 mV in its worst sample. The track-mode offset on the
same seeds has a mean of +0.16 mV and a sigma of 2.21 mV, so the pedestal and the
coupling move the mean by about -0.4 mV and leave the spread alone.
These are from signoff run signoff/slice.toml on commit 8d3e9d8, whose offset
transient prints every 20 ns (doc/ci.md).

The per-sample confirmation adds the track-mode offset on the same seed, the
pedestal at 1.25 V and 0.75 V of COL step times the coupling. It agrees
within 0.46 mV in every sample, against a tolerance of 1 mV (`make confirm`
in the CI run of commit c3372d3).

## Noise

The noise figure is the held sample's noise at OUT: the charge that the
switch opening freezes on the held net, referred to the settled output, added
in power to the buffer's own noise in hold. Both shares are .noise runs, and
the benches run on sixteen slices sharing one VBP, because the tails' gate
capacitance on VBP filters the bias noise that a single slice on edge_left
would see.

- Sampled share. While the slice tracks, every charge that reaches the held
  net comes through the sample switch from COL, which is an ideal source. A
  0 V source in series with COL reads that current, and a noiseless
  integrator (a current-controlled source into 1 fF) turns it into charge, so
  the .noise of the track state gives the variance of the held charge from
  every device: the switch's own kT/C, and the noise of the tail and the pair
  that moves CS and reaches the held net through the pair's gate
  capacitance. The square root over the hold capacitance is the sampled
  share. The hold capacitance is what the held net shows from the settled
  output, from an AC current into it in hold at 10 kHz (55 to 66 fF over
  the corners).
- Hold share. The .noise of OUT in hold, with the held nodes floating in
  band on a noiseless 10 Gohm from their level. The bench prints each held
  node's shift and voids the run above 10 mV.
- Both are integrated from 1 kHz to 100 GHz, at 0.5, 1.25 and 2.0 V input,
  and the worst input is reported (0.5 V at every corner).

noise_check tests the method at tt. On a 10 kohm, 50 fF RC the probe and
integrator give 0.999 of sqrt(kTC), and a 200 nA, 1.5 ns kick into CS that
ends 0.2 ns before the switch opens moves the settled output by 1245 uV,
against 1248 uV from the probed charge over the hold capacitance (ratio
1.003).

The pair's gate length is 1.5 um. In track the held node sees the pair's
gate capacitance to CS, which the buffer takes off once it settles in hold,
so the switch's kT/C charge ends on less capacitance than it was taken on,
and the tail and pair noise on CS is frozen through the same capacitance. A
shorter gate cuts both, but raises the pedestal through the drivers and
lowers the loop gain (under Strip read). The sample switch's two devices were 64% of the sampled
charge variance with the 8/2 um pair at ff, 85 C, 2.97 V, the tail 11%, the
pair 20% and the load and read switch the rest.

| Condition | Hold capacitance (fF) | Sampled (uV) | Hold (uV) | Total (uV) |
|---|---|---|---|---|
| tt | 60.8 | 358.0 | 236.8 | 429.3 |
| ss_hot | 66.0 | 365.6 | 258.5 | 447.7 |
| ff_cold | 55.6 | 344.0 | 210.4 | 403.3 |
| ff, 85 C, 2.97 V, fast passives | 55.8 | 418.6 | 269.1 | 497.6 |
| ss, 85 C, 3.3 V, fast passives | 56.2 | 412.5 | 268.4 | 492.1 |

From `signoff run signoff/slice_noise.toml` (the extracted strip, column 0,
build/signoff/slice_noise/spec/noise_strip/) on commit 3ace181,
at 0.5 V input. The two crossings need corners of their own,
because a row can move a corner's temperature and supply but not its
passives. The noise row of signoff/slice.toml runs benches/noise.sp, the
same method on sixteen extracted slices and edge_left, and reads within
0.5 uV of the strip at the three corners.

## Droop

The droop bench holds 0.5 V and 2.0 V for 100 us with COL at the other end
and reads OUT at both ends of the hold. At 0.5 V the held node leaks up at
every corner, toward COL 1.5 V above it. At 2.0 V it leaks up at ss_hot and
slightly down at tt and ff_cold. The stretch row is met at every
corner, by the least margin at ss_hot (0.75 mV against 1 mV). The confirming
bench holds the node at the same levels from a source and divides its current
times 100 us by the node's capacitance, which the same source gives at 10 kHz
(55 to 66 fF over the corners, the array with the gate and wiring). The two agree
within 7% at each corner (0.034 against 0.033 mV at tt, 0.750 against
0.761 mV at ss_hot, 0.090 against 0.084 mV at ff_cold).

## Crossings

The bias margin rule (doc/sizing.md) runs on operating points of the
schematic buffer at four crossings, at 0.5 and 2.0 V input, and at ss_cold_low
it is searched from 1.25 V for the range over which it holds.

| Crossing | Process | Temperature (C) | VDD (V) | Rule at 0.5 V | Rule at 2.0 V | Rule holds (V) |
|---|---|---|---|---|---|---|
| ss_cold | ss | -40 | 3.3 | pass | pass | 0.50 to 2.00 |
| ss_cold_low | ss | -40 | 2.97 | pass | fail, tail VDS 1 mV short of VDSAT plus 50 mV | 0.50 to 1.95 |
| ff_hot | ff | 85 | 3.3 | pass | pass | 0.50 to 2.00 |
| ff_hot_low | ff | 85 | 2.97 | pass | pass | 0.50 to 2.00 |

At ss, -40 C and 2.97 V the tail loses its 50 mV margin above 1.95 V input,
while the settling and gain rows there still pass (the track-mode gain barely
moves). The crossing therefore stays open in signoff/pending under
crossings:margin:ss_cold_low, with 0.50 to 1.95 V as the range it reaches.

## Bench rules

- The noise benches take the buffer's .noise with the held nodes floating in
  band, biased through a noiseless 10 Gohm resistor from their level, not
  clamped by a source. The pair's gate couples the held node to the common
  source, which follows the output, so a clamped node hides part of the
  buffer noise. A larger resistor lets the held node's leakage move it (1 Tohm
  moved it by 0.6 to 1.3 V in the operating point), so the bench prints each
  node's operating point and a shift over 10 mV voids the run. The band
  starts at 1 kHz, above the 10 Gohm pole near 270 Hz. The decks set
  pivtol=1e-20, because with the default pivot tolerance the operating point
  in hold at ff_cold fell back on a transient that left the held nodes 0.78 V
  off their level.
- The gain, offset and droop benches move COL to the other end of the range
  after SMP falls, as the next row of pixels does. The pedestal bench holds
  COL, so that it sees the switch charge alone.
- The primary gain and offset rows sample with RD closed. Their late-read rows
  sample with RD open and OUT preset to the other end, then close RD and let
  OUT settle, as every later column of a strip does.
- The slice benches drive SMP and SMPB from ideal sources, with the edge
  cell's drivers idle. pedestal_driven alone clocks the slices from the
  drivers, on the extracted strip.

