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
| WWL | Metal2, across | input | write word line, high to write |
| RWL | Metal2, across | input | read word line, high to read |
| WBL, WBLB | Metal3, along | inout | write bit lines, driven to opposite levels for a write |
| RBL | Metal3, along | output | read bit line, precharged high and pulled low by a stored zero |
| VDD | Metal1, top edge | supply | 1.2 V, over the n-well tie |
| VSS | Metal1, bottom edge | supply | ground, over the substrate tie |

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
(0.16 um with 0.07 um of Activ on each side), so that each device row is a
straight strip with no jog. The sizing follows from that width:

- Cell ratio (pull-down over access) is 1.0. A 6T cell needs a ratio above
  1 to survive its own read, but here reads go through the stack and the
  latch is sized for holding and writing only.
- Pull-up ratio (pull-up over access) is 1.0. Narrowing the pull-up to
  0.15 um would need a dogbone in the pmos strip. In a schematic probe at ss,
  85 C and 1.08 V it raised the write margin from 286 to 327 mV, and the
  0.30 um pull-up already leaves 286 mV against the 150 mV of the row.
- Read current target. RBL of a 16-word column is about 23 fF (the AC run of
  the read_op bench gives 22.1 to 22.6 fF over the corners: 16 extracted
  cells, 10 fF of wire to the read buffer, and a 1/0.13 um precharge pmos).
  A fall of 0.6 V in 5 ns needs C dV / dt = 2.8 uA. We budget half of the
  evaluate phase for the RBL fall and want twice the resulting 5.5 uA, so the
  read_current row asks for 12 uA with RBL and RWL at VDD. Two 0.30/0.13 um
  devices in series give 32.5 uA at ss_hot.

## Layout

The cell pitch is 5.60 um along the word line by 2.72 um along the bit line
(15.23 um2). Sign-off's area figure is the bounding box, 21.40 um2, because
the n-well, the taps and the diffusion of the shared supply contacts reach
past the pitch into the neighbours. The kit's sg13g2_sram cell measures
1.76 by 1.99 um (3.50 um2) under the SRAM marker's relaxed rules.

| | Along the word line (um) | Along the bit line (um) | Area (um2) |
|---|---|---|---|
| bitcell_8t, pitch | 5.60 | 2.72 | 15.23 |
| bitcell_8t, bounding box | 6.37 | 3.36 | 21.40 |
| sg13g2_sram bitcell | 1.76 | 1.99 | 3.50 |

The gates are vertical poly lines on an x grid, and the devices sit in two
horizontal strips. The nmos strip holds, from the left, the RBL contact, the
RWL and QB gates of the stack, a VSS contact, the pull-down and access of
side A and the WBL contact, then after a break the WBLB contact, the access
and pull-down of side B and a VSS contact on the right edge. The pmos strip
above holds the two pull-ups, each between its VDD contact and its Q or QB
contact.

The width is set by 13 positions on the grid:

- A contact and the next gate are 0.42 um apart. A word line gate takes a
  poly contact with a via on a 0.30 um Metal1 pad, which must stand 0.18 um
  (M1.b) from the 0.16 um Metal1 riser of Q or QB beside it.
- The two stack gates share undivided diffusion and stand 0.45 um apart.
- The WBL and WBLB contacts are 0.60 um apart, for their 0.38 um Metal2 pads
  of the via stack to Metal3 and 0.21 um between them.
- The RBL contact is 0.35 um from the left edge, so that the RBL strips of
  mirrored neighbours keep Act.b.

The height is set by the stack of rows from VSS to VDD:

- the VSS rail over the substrate tie, then the Metal1 crossing of QB under
  the nmos strip with its poly contact on the side A gate, 0.44 um up;
- the nmos strip at 0.81 um, with Cnt.e (0.14 um) and Gat.d (0.07 um) from
  that poly contact;
- the Metal2 pads of the bit line stacks, then the WWL and RWL lines on
  Metal2 (0.30 um with 0.21 um between), which put the pmos strip at 1.87 um,
  also 0.62 um of n-well rules above the nmos strip;
- the Q poly contact above the pmos strip (Cnt.e), the Metal1 crossing of Q
  and the VDD rail at 2.72 um.

The cell is mirrored about both its bottom and top edges and about its right
edge, where the VSS and VDD contacts sit, so that rails, taps and these
contacts are shared. bitcell_tile2x2 places four cells by abutment in this
way, with ports WWL0, WWL1, RWL0, RWL1, WBL0, WBLB0, RBL0, WBL1, WBLB1, RBL1,
VDD and VSS. Its two VSS rails meet only in the array's periphery, so the
tile lists VSS as joined.

## Figures

From `signoff run -j 3 signoff/linebuf.toml` at commit ad8070e, on the
extracted cell (parasitics "c"). The hold margins are at 0.9 V at each
corner's process and temperature.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| hold_margin, hold.snm_mv (stretch) | at least 90 mV | 384.5 | 386.9 | 383.5 |
| write_margin, write.margin_mv | at least 150 mV | 349.5 | 285.8 | 404.1 |
| read_time, read.rbl_time_ns | at most 2.5 ns | 0.258 | 0.431 | 0.173 |
| read_current, read_op.current_ua | at least 12 uA | 60.9 | 32.5 | 101.3 |
| bitcell_area, bitcell_8t.area_um2 (stretch) | at most 7.0 um2 | 21.40 | | |

bitcell_8t and bitcell_tile2x2 are clean in DRC, LVS and extraction in the
same run. The area row is missed and stands in signoff/pending.

## Benches

- hold (bitcell_hold.sp) forces Q of one extracted cell and QB of another
  through a DC sweep, with both word lines low and the bit lines at the
  supply. tools/snm.tcl reads both curves and takes, in each wing of the
  butterfly, the longest chord of slope 1 between them, which is the side of
  the largest square. The figure is the smaller wing.
- write (bitcell_write.sp) writes a one at full WWL, then holds WWL at a
  trial level for the 5 ns high half of the cycle with WBL low. Twelve
  halvings find the lowest level that leaves Q below half of VDD, and the
  margin is VDD less that level. A cell that takes no first write gives 0.
- read (bitcell_read.sp) writes word 0 to zero and words 1 to 15 to one,
  precharges RBL through the pmos and times RBL from RWL0 at half of VDD to
  RBL at half of VDD.

## Confirmations

`make confirm` runs tools/confirm.tcl on the run's spec/values.csv. Each
primary figure has a second simulation of another kind:

| Pair | Primary | Confirmation | Tolerance | Worst difference |
|---|---|---|---|---|
| hold_margin | butterfly, largest square | hold_loop: the two inverters closed through series noise sources of equal size and opposite sense, swept until the loop flips (Seevinck's definition) | 2 mV | 0.44 mV at ss_hot |
| write_margin | 5 ns WWL pulses, bisected | write_ramp: WWL ramped over 500 ns, level at which Q falls through QB | 20 mV | 3.1 mV at ss_hot |
| read_time | transient of the column | read_op: RBL capacitance from an AC run at three quarters of VDD, times the integral of dV over the stack current of a DC sweep | 20% | 12.4% at ff_cold |

The transient reads longer than the operating points because its time starts
while RWL still rises and because RBL stands 30 to 40 mV above VDD after the
precharge pmos turns off. The pulse margin lies above the ramp margin because
a level just past the static trip point still flips the cell within 5 ns.

## Not run

- Mismatch. The rows run on nominal devices, and the hold margin of a cell
  with 0.30 um devices will spread under the kit's mismatch models.
- The cell in its array. The pattern rows and the line_buffer cell stay
  pending until the array and its periphery exist, and RBL leakage of the
  off cells is seen only in the read_op sweep.
- Read disturb of the latch through the stack, which is not expected because
  the stack's gates are on QB and RWL only.
