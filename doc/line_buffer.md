# Line buffer

The line buffer is an 8T SRAM of 16 words by 8 bits at 1.2 V below the strip,
one word for each column. Its 8T bitcell is drawn and signed off in the line
buffer configuration, with its own note. The array and its periphery are not
drawn yet. The pattern test they will be signed off with follows the rules
below.

## Pattern test

The short form (benches/pattern.sp) writes word i with the byte {i, ~i}
(address in the high nibble, its complement in the low one), writes all 16
words before any read, then reads all 16. It repeats with the inverse data.
A checkerboard gives every even word the same data, so a decoder that ignores
address bits A1 to A3 would pass it with 2 words instead of 16, and reading
each word straight after its write would never see a later write that
corrupts it. The short form also runs at the supply-end crossings (1.08 V
and cold, and 1.32 V and hot), not only the static hold margin, because the
crossings are there to find read and write failures in the 10 ns cycle.

The deck is written by benches/pattern.tcl (`make benches`). Its cycle is the
parameter period (10 ns by default), so `signoff sim` can run it at another
period with `--at period=5n`, and every edge and sample time scales with it.

| Event | Time in cycle c (periods) |
|---|---|
| CLK low, then high | c to c + 0.5, then c + 0.5 to c + 1 (edges 100 ps) |
| SEL, WE and D move | c + 0.25 |
| Q sampled after a read in cycle c | c + 1.4 |

The first cycle is an idle read with no word selected, so that the read
latch holds a defined level before the first sample. The short form is then
64 cycles. D keeps the last written byte during reads.

| Figure | Unit | Meaning |
|---|---|---|
| errors | bits | wrong bits over all reads, 0 to 256 in the short form |
| aliased_words | words | reads whose byte is wrong and equals the byte that another word holds at that time |

A bit counts as wrong unless Q is above 80% of VDD for a one or below 20%
for a zero, so a floating or half-driven Q is wrong too. The counting is in
the deck's control block. Output is interpolated onto a grid of a tenth of a
period, and each sample is read by its index. A run that ends early, or a
line buffer without Q, prints no figure, so signoff fails the run.

## Full list

benches/pattern_full.sp (`make pattern-full`) is run outside CI with
`signoff sim signoff/linebuf.toml pattern_full`. It writes each of these
patterns to all 16 words and then reads every word:

- the short form's two patterns
- all zeros and all ones
- both checkerboards (0x55 on even words and 0xaa on odd ones, and the inverse)
- a walking one through the words (one word 0xff, the rest 0x00), 16 patterns
- a walking zero through the words, 16 patterns
- the address pattern again, with every word read twice in a row for read disturb

This is 640 reads in 1265 cycles, about 20 times the short form. On the
schematic-level line buffer below it read no wrong bit at tt, in 44 minutes
on one thread through `signoff sim`.

## Cycle time

The cycle time is the shortest period at which the short form reads no wrong
bit at ss, 85 C and 1.08 V. `tclsh tools/cycle_time.tcl` runs the short form
through `signoff sim` at 10, 8, 6, 5, 4, 3, 2.5 and 2 ns (or the periods
given) and prints the shortest period down to which every run gives 0
errors. It exits non-zero when a run fails, a figure is missing, or the
longest period already has errors.

## Schematic-level run

Before the array is drawn, the short form was run on a flat line buffer made
from the leaf schematics (build/schematic/*.spice of `make netlists`), with
10 fF of wire on every RBL, WBL and WBLB and 15 fF on every word line. This
netlist has 1404 devices and is not kept. ngspice ran it on one thread with
the kit's lv models:

| Corner | Wrong bits | Aliased words | Run time (s) |
|---|---|---|---|
| tt, 27 C, 1.20 V | 0 | 0 | 145 |
| ss, 85 C, 1.08 V | 0 | 0 | 144 |
| ff, -40 C, 1.32 V | 0 | 0 | 136 |
| ss, -40 C, 1.08 V | 0 | 0 | 425 |
| ff, 85 C, 1.32 V | 0 | 0 | 132 |

The run at ss and -40 C takes about three times as long as the others
with the same number of time points (4276 against 4194 at ss and 85 C, and
18331 against 17516 Newton iterations), so each iteration of the device
models costs more in the cold.

At ss, 85 C and 1.08 V the cycle-time tool (through `signoff sim`, 115 to
170 s a run) found no wrong bit from 10 ns down to 2.5 ns, and 128 wrong
bits at 2 ns, so the schematic's cycle time is 2.5 ns. At 2 ns every stored
zero reads as a one. The read path from the rising CLK is 0.24 ns to RCLK,
0.25 ns more to RWL, 0.39 ns for RBL to fall to half of VDD and 0.14 ns for
SO to rise, 1.02 ns in all. The read latch's keeper turns on when RCLKB
rises, 0.09 ns after CLK falls, so the latch closes 1.09 ns after the rising
edge, before X has followed SO. The extracted array adds the wiring's
resistance and coupling, and its figure replaces this one.
