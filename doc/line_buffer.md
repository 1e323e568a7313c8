# Line buffer

The line buffer is an 8T SRAM of 16 words by 8 bits at 1.2 V below the strip,
one word for each column. This first stage takes one-hot word selects as
pins. The array of bitcell_8t (doc/bitcell.md) is tiled with its periphery
into line_buffer, 53.47 by 38.55 um (2062 um2), well inside the 192 um of
the strip. Every leaf is drawn by its own Magic Tcl procedure, its schematic
comes from the sizing table, and the macro's schematic is the xschem drawing
xschem/line_buffer.sch.

| Port | Direction | Layer | Description |
|---|---|---|---|
| CLK | input | Metal3, left edge of the control | clock, precharge while low, write or read while high |
| WE | input | Metal3, left edge of the control | write enable, a read when low |
| SEL[15:0] | input | Metal3, left edge of the driver column | one-hot word select, held through the high half |
| D[7:0] | input | Metal2, top edge of the write drivers | write data |
| Q[7:0] | output | Metal2, bottom edge of the read buffers | read data, held from the falling edge of a read cycle to the next read |
| VDD, VSS | supply | Metal3, right edge of the control | 1.2 V and ground |

## Circuit

The clock control makes three clocks from CLK and WE. WCLK is CLK and WE,
RCLK is CLK and not WE (with its complement RCLKB), and the precharge gate
PCB is CLK or RCLK. Each word has a NAND2 and an inverter for WWL (SEL and
WCLK) and the same for RWL (SEL and RCLK). So in a write cycle only the
selected word's WWL rises, and in a read cycle only its RWL.

- RBL of each bit is precharged by a 1.0/0.13 um pmos while PCB is low.
  Because PCB follows RCLK at the falling edge, the precharge starts two
  gate delays after the read latches have closed rather than with CLK.
- The write driver of each bit drives WBL = D and WBLB = not D through two
  NAND2 gates while WE is high, and holds both lines high otherwise. It is
  gated by WE rather than by WCLK, so that the bit lines release only after
  the word line has fallen. With WCLK the lines would return high one gate
  delay before WWL falls, and a cell of ratio 1.0 would see a read-like
  disturb at the end of every write.
- The read buffer of each bit is an inverter on RBL skewed high (pmos 1.0 um,
  nmos 0.3 um), so that it turns as soon as RBL leaves VDD, and a
  transmission-gate latch that is open while RCLK is high. Q keeps the last
  read through write cycles.

| Leaf | Contents | Size (um) | Devices |
|---|---|---|---|
| lb_array | 16 by 8 bitcell_8t | 36.48 by 28.16 (pitch) | 1024 |
| wl_driver | word line drivers of two words | 12.60 by 3.52 | 24 |
| lb_control | clock control | 12.60 by 5.32 | 20 |
| write_driver | write driver of one bit | 4.56 by 3.50 | 10 |
| rbl_precharge | RBL precharge of one bit, two fingers of 0.5 um | 4.56 by 1.42 | 1 |
| read_buffer | skewed inverter and latch of one bit | 4.56 by 3.47 | 10 |

The word line drivers and the clock control are described in
doc/wl_driver.md.

## Floor plan

The array's lower left corner is the origin. Odd bits are mirrored about
their left edge and odd words about their lower edge, so that neighbours
share contacts, VSS rails and n-wells.

- The eight wl_driver cells stand in a column 3.0 um left of the array, one
  to a pair of words, with odd pairs mirrored so that the supply rails are
  shared. The word lines cross the gap on Metal3. The lower slot of an even
  pair and the upper slot of an odd pair drive the pair's lower word, and
  the tiler labels SEL accordingly.
- lb_control sits below the column. WCLK, RCLK and the column's Metal2
  supplies join it by abutment. RCLK, RCLKB, PCB, VDD and VSS cross the
  3.0 um gap to the lower rows, each on a Metal2 jog of its own (PCB, whose
  two levels lie 0.23 um apart, on a Metal3 one).
- The write drivers form a row 1.0 um above the array, and the precharge and
  read buffer rows stand 1.0 um below it. The bit lines and each bit's VDD
  line cross the gaps on Metal2 at the bitcell's positions.
- The array's VSS mesh (Metal3 rails and Metal4 straps) meets the periphery
  through Metal4 straps at each bit's strap column, onto the VSS lines of the
  read buffers and the write drivers. The column's Metal2 supplies rise past
  the array to the write drivers' rails, and WE climbs on Metal2 left of the
  column to the write drivers' line.

## Sign-off

`signoff run signoff/linebuf.toml` at commit b7afa53 ended SIGNOFF PASS in
5 min 44 s on eight cores. line_buffer and every leaf are clean in DRC, LVS
(1404 devices and 36 ports for the macro), extraction (917 fF of wiring in
the macro, parasitics "c") and LEF.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| pattern, pattern.errors | 0 bits | 0 | 0 | 0 |
| pattern_address, pattern.aliased_words | 0 words | 0 | 0 | 0 |
| pattern_supply_ends_low, ss at -40 C and 1.08 V | 0 bits | | 0 | |
| pattern_supply_ends_high, ff at 85 C and 1.32 V | 0 bits | | | 0 |

The fault rbl_opened cuts the RBL of bit 3 so that words 8 to 15 no longer
reach the read buffer. In the same run it gave 8 wrong bits at each corner.
By hand, bit 3 holds a zero in words 8 to 15 only in the first half of the
short form (the low nibble is 15 - i), and each of those eight reads returns
a one, so 8 is the expected count.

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

benches/pattern_full.sp is run outside CI by `make pattern-full`, which calls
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

On the extracted line buffer, `signoff sim signoff/linebuf.toml pattern_full
-j 3` at commit 7548003 gave this:

| Corner | Wrong bits | Aliased words | Run |
|---|---|---|---|
| ff_cold | 0 | 0 | completed |
| tt | none | none | ngspice stopped at 3.79 us, "timestep too small" |
| ss_hot | none | none | ngspice stopped at 3.47 us, "timestep too small" |

So the full list is run through only at ff_cold, and the miss stands in
signoff/pending. The stops came 0.7 and 1.1 ns after a falling clock edge,
around the time the precharge turns on, and both name the same bitcell
node, which belongs to the netlist's first device and says little about
where the trouble lies.
We tried the integration options on copies of decks. Gear integration ran
through a stop of the same kind in the second stage's tt deck (on its
branch, not yet in this line buffer), but it was not run through the full
list here, and it stopped in two short-form runs that the trapezoidal rule
completes (ff at 85 C and 1.32 V after 365 ns, and ss_hot under rbl_opened
after 6 ns). rshunt = 1e12 stopped the run at ff, 85 C and 1.32 V after
5 ns, which completes without it, and gmin = 1e-13 did not move the stop in
the second stage's tt deck. The committed decks keep the trapezoidal rule,
with which every run of the short form in sign-off and CI has completed.

## Cycle time

The cycle time is the shortest period at which the short form reads no wrong
bit at ss, 85 C and 1.08 V. `tclsh tools/cycle_time.tcl` runs the short form
through `signoff sim` at 10, 8, 6, 5, 4, 3, 2.5 and 2 ns (or the periods
given) and prints the shortest period down to which every run gives 0
errors. It exits non-zero when a run fails, a figure is missing, or the
longest period already has errors.

On the extracted line buffer (`tclsh tools/cycle_time.tcl` at commit b7afa53,
eight runs of 120 to 170 s on two threads) the cycle time is 3 ns:

| Period (ns) | 10 | 8 | 6 | 5 | 4 | 3 | 2.5 | 2 |
|---|---|---|---|---|---|---|---|---|
| Wrong bits | 0 | 0 | 0 | 0 | 0 | 0 | 104 | 128 |

The schematic still read every bit at 2.5 ns (below), so the extracted
wiring moves the limit from 2.5 ns to somewhere between 2.5 and 3 ns. The 10 ns cycle of the
specification leaves more than three times this figure.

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
