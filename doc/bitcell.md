# 8T bitcell

The bitcell of the line buffer is a 6T latch of sg13_lv_nmos and sg13_lv_pmos
at 1.2 V, written through WWL onto WBL and WBLB, with a two-transistor read
stack that discharges RBL when RWL is high and the cell holds a zero. The
lower gate of the stack is on QB and the upper one on RWL, so a read never
touches the latch. The cell is drawn with hand-placed shapes by a Magic Tcl
procedure under the kit's ordinary logic rules, with no SRAM marker, and its
schematic is written from the sizing table by the netlist writer.

## Ports

| Port | Layer | Direction | Description |
|---|---|---|---|
| WWL | Metal3, across | input | write word line, high to write |
| RWL | Metal3, across | input | read word line, high to read |
| WBL, WBLB | Metal2, along | inout | write bit lines, driven to opposite levels for a write |
| RBL | Metal2, along | output | read bit line, precharged high and pulled low by a stored zero |
| VDD | Metal2, along | supply | 1.2 V |
| VSS | Metal3, both edges across | supply | ground, the two rails joined by a Metal4 strap in the cell |

Q and QB are labelled inside the cell, so that benches can reach them as
xcell.q and xcell.qb.

## Devices

| Device | Model | W/L (um) | Drain, gate, source |
|---|---|---|---|
| XPDA, XPDB (pull-down) | sg13_lv_nmos | 0.30/0.13 | Q, QB, VSS and QB, Q, VSS |
| XPUA, XPUB (pull-up) | sg13_lv_pmos | 0.30/0.13 | Q, QB, VDD and QB, Q, VDD |
| XACA, XACB (access) | sg13_lv_nmos | 0.30/0.13 | WBL, WWL, Q and WBLB, WWL, QB |
| XRDL (read, lower) | sg13_lv_nmos | 0.30/0.13 | MID, QB, VSS |
| XRDU (read, upper) | sg13_lv_nmos | 0.30/0.13 | RBL, RWL, MID |

Every device is 0.30 um wide, the width of diffusion under one contact
(0.16 um with 0.07 um of Activ on each side), so that every diffusion strip
is straight, with no jog. The sizing follows from that width:

- Cell ratio (pull-down over access) is 1.0. A 6T cell needs a ratio above
  1 to survive its own read, but here reads go through the stack and the
  latch is sized for holding and writing only.
- Pull-up ratio (pull-up over access) is 1.0. Narrowing the pull-up to
  0.15 um would need a dogbone in the pmos strip. In a schematic probe at ss,
  85 C and 1.08 V (a scratch run of the write bisection, not kept) it raised
  the write margin from 286 to 327 mV, and the
  0.30 um pull-up already leaves 286 mV against the 150 mV of the row.
- Read current target. RBL of a 16-word column is about 23 fF (the AC run of
  the read_op bench gives 22.9 to 23.5 fF over the corners: 16 extracted
  cells, 10 fF of wire to the read buffer, and a 1/0.13 um precharge pmos).
  A fall of 0.6 V in 5 ns needs C dV / dt = 2.8 uA. We budget half of the
  evaluate phase for the RBL fall and want twice the resulting 5.5 uA, so the
  read_current row asks for 12 uA with RBL and RWL at VDD. Two 0.30/0.13 um
  devices in series give 32.5 uA at ss_hot.

## Layout

The cell pitch is 4.56 um along the word line by 1.76 um along the bit line
(8.03 um2). Sign-off's area figure is the bounding box, 12.84 um2, because the
n-well reaches 0.46 um past the top and bottom edges around the pull-ups' VDD
contacts and the substrate tie 0.23 um past the left edge, where they are
shared with the neighbours. The kit's sg13g2_sram cell measures 1.76 by
1.99 um (3.50 um2) under the SRAM marker's relaxed rules.

| | Along the word line (um) | Along the bit line (um) | Area (um2) |
|---|---|---|---|
| bitcell_8t, pitch | 4.56 | 1.76 | 8.03 |
| bitcell_8t, bounding box | 4.79 | 2.68 | 12.84 |
| sg13g2_sram bitcell | 1.76 | 1.99 | 3.50 |

The diffusion strips run along the bit lines and the gates across them, on
four rows of 0.44 um. From the left the strips are the read stack, side A
(pull-down below, access above), pull-up A, pull-up B and side B, which is
side A turned by 180 degrees. Contacts on the bottom and top edges (VSS,
VDD, WBL, WBLB and RBL) are shared with the cells mirrored about those
edges. QB runs on poly from the read stack through side A and pull-up A to a
contact between the pull-ups, Q from side B through pull-up B to the contact
above it, and the two Metal1 crossings of Q and QB never meet. The substrate
tie sits on the left edge and the n-well tie on the bottom edge below
pull-up B.

The width is set by the gaps between the strips:

- 0.72 um from the left edge to the read stack, so that the substrate tie's
  implant keeps pSD.j (0.30 um) from the stack's gates and the Metal2 pad of
  the RWL contact keeps M2.b from the mirrored neighbour's.
- 0.84 um from the stack to side A, where the RWL and WWL gates share a row
  and each ends with its 0.18 um cap (Gat.c), 0.18 um apart (Gat.b).
- 0.92 um from each nmos strip to its pull-up, the n-well rules NW.d and
  NW.c of 0.31 um each on 0.30 um strips.
- 0.74 um between the pull-ups, for the column of the two latch gate
  contacts, each 0.14 um (Cnt.e) from the pmos strip beside it.
- 0.42 um from side B to the right edge, the end cap of the Q gate and half
  of Gat.b to the mirrored neighbour's.

The height is set by Metal3, not by the devices, which would fit rows of
0.26 um. WWL on the middle row and RWL on the upper gate row are 0.20 um wide
with M3.b (0.21 um) to each other and to the 0.24 um VSS rails on the edges.

The cell is mirrored about its top, bottom and right edges. bitcell_tile2x2
places four cells by abutment in this way, with ports WWL0, WWL1, RWL0,
RWL1, WBL0, WBLB0, RBL0, WBL1, WBLB1, RBL1, VDD and VSS. The VDD lines of
its two bits meet only in the array's periphery, so the tile lists VDD as
joined.

A first drawing with horizontal strips and vertical gates measured 5.60 by
2.72 um (15.23 um2, bounding box 21.40 um2) and was replaced.

## Figures

From `signoff run -j 3 signoff/linebuf.toml` at commit 2c063c6, on the
extracted cell (parasitics "c"). The hold margins are at 0.9 V at each
corner's process and temperature.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| hold_margin, hold.snm_mv (stretch) | at least 90 mV | 384.5 | 386.9 | 383.5 |
| write_margin, write.margin_mv | at least 150 mV | 349.8 | 286.1 | 404.1 |
| read_time, read.rbl_time_ns | at most 2.5 ns | 0.269 | 0.450 | 0.180 |
| read_current, read_op.current_ua | at least 12 uA | 60.9 | 32.5 | 101.3 |
| bitcell_area, bitcell_8t.area_um2 (stretch) | at most 7.0 um2 | 12.84 | | |

bitcell_8t and bitcell_tile2x2 are clean in DRC, LVS and extraction in the
same run. The area row is missed and stands in signoff/pending.

## Benches

- hold (bitcell_hold.sp) forces Q and then QB of the extracted cell through
  a 1 mohm link in two DC sweeps, with both word lines low and the bit lines
  at the supply, so that each sweep gives one inverter of the same cell.
  tools/snm.tcl reads both curves and takes, in each wing of the butterfly,
  the longest chord of slope 1 between them, which is the side of the
  largest square. The figure is the smaller wing. The tool refuses a curve
  that does not swing over the sweep, which is what a link that missed its
  node gives.
- write (bitcell_write.sp) writes a one at full WWL, then holds WWL at a
  trial level for the 5 ns high half of the cycle with WBL low. Twelve
  halvings find the lowest level that leaves Q below half of VDD, and the
  margin is VDD less that level. A cell that takes no first write gives 0.
- read (bitcell_read.sp) writes word 0 to zero and words 1 to 15 to one,
  precharges RBL through the pmos and times RBL from RWL0 at half of VDD to
  RBL at half of VDD.

`make test` runs the control blocks of these benches at tt on the schematic
cell and on stand-ins: a cell with its access gates on VSS must give a write
margin of 0, a read port of 20 kohm behind a switch must give R C ln 2 from
read_op and the same RC discharge from read, and a cell without a latch must
be refused by the hold bench.

## Confirmations

`make confirm` runs tools/confirm.tcl on the run's spec/values.csv. Each
primary figure has a second simulation of another kind:

| Pair | Primary | Confirmation | Tolerance | Worst difference |
|---|---|---|---|---|
| hold_margin | butterfly, largest square | hold_loop: the two inverters closed through series noise sources of equal size and opposite sense, swept until the loop flips (Seevinck's definition) | 2 mV | 0.44 mV at ss_hot |
| write_margin | 5 ns WWL pulses, bisected | write_ramp: WWL ramped over 500 ns, level at which Q falls through QB | 20 mV | 2.8 mV at ss_hot |
| read_time | transient of the column | read_op: RBL capacitance from an AC run at three quarters of VDD, times the integral of dV over the stack current of a DC sweep | 20% | 12.6% at ff_cold |

The transient reads longer than the operating points because its time starts
while RWL still rises and because RBL stands 28 to 36 mV above VDD after the
precharge pmos turns off. The pulse margin lies above the ramp margin because
a level just past the static trip point still flips the cell within 5 ns.

## Not run

- Mismatch. The rows run on nominal devices. One probe of the hold bench over
  30 mismatch samples (`signoff sim -j 3 signoff/linebuf.toml hold --corner tt
  --at vdd=0.9 --samples 30` at commit 2c063c6) gave 361.4 to 383.7 mV with a
  sigma of 5.4 mV, and no row holds it. The confirming loop bench closes two
  cells' inverters into one loop, so it stands for the nominal cell only.
- The cell in its array. The pattern rows and the line_buffer cell stay
  pending until the array and its periphery exist, and RBL leakage of the
  off cells is seen only in the read_op sweep.
- Read disturb of the latch through the stack, which is not expected because
  the stack's gates are on QB and RWL only.
