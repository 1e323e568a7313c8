# Word line drivers and clock control

The word line drivers (wl_driver) and the clock control (lb_control) sit in
one column at the left of the line buffer's array, lb_control at the lower
left corner and eight wl_driver cells above it. Both are rows of static CMOS
drawn with hand-placed shapes under the kit's ordinary logic rules, nmos on
the VSS side and pmos on the VDD side, with vertical gates on a grid of
0.38 um from gate to contact. Their schematics come from the sizing table
(wl_* and ctl_* rows), and every device is drawn as one finger of the
schematic's size.

## wl_driver

One cell drives the four word lines of two words. Each driver is a NAND2 of
SELk and the clock and an inverter on shared diffusion, in the column order
output, SEL gate, output, clock gate, supply, inverter gate, word line. The
NAND output reaches the inverter gate along a Metal1 strap under the NAND
pmos. The drivers stand in the order WWL0, RWL0, WWL1, RWL1 from the left.

SEL0 and SEL1 come in on the Metal3 tracks of RWL0 and RWL1, which the word
lines take over right of their drivers. Every gate contact sits at
y = 1.32 um, so SEL0 drops straight onto its gates. WCLK and RCLK run along y
over the clock gate of the first driver of each and reach the second along
Metal3 tracks at y = 0.37 and 3.15 um, clear of the word line tracks and of
the mirrored neighbours' tracks.

The cell is 12.60 by 3.52 um between its edges. The Metal1 rails are centred
on the edges and are shared with the neighbours mirrored about them, so the
bounding box runs from y = -0.23 to 3.75 um. The substrate and n-well ties
sit at the left edge under the supply lines. Nothing but the word lines
comes within 0.3 um of the right edge, and the n-well stops 0.36 um short of it.

| Port | Layer | Position (um) | Width (um) |
|---|---|---|---|
| SEL0 | Metal3 along x | y = 1.32, from x = 0 | 0.20 |
| SEL1 | Metal3 along x | y = 2.20, from x = 0 | 0.20 |
| WWL0 | Metal3 along x | y = 0.88, to x = 12.60 | 0.20 |
| RWL0 | Metal3 along x | y = 1.32, to x = 12.60 | 0.20 |
| RWL1 | Metal3 along x | y = 2.20, to x = 12.60 | 0.20 |
| WWL1 | Metal3 along x | y = 2.64, to x = 12.60 | 0.20 |
| VSS | Metal2 along y | x = 0.40 | 0.30 |
| VDD | Metal2 along y | x = 0.95 | 0.30 |
| WCLK | Metal2 along y | x = 2.24 | 0.20 |
| RCLK | Metal2 along y | x = 5.04 | 0.20 |

The Metal2 lines run from y = 0 to 3.52 um, so the stacked cells join by
abutment. The VSS rail on Metal1 is 0.46 um wide, centred on y = 0, and the
VDD rail likewise on y = 3.52 um; both run from x = 0.15 to 12.30 um.

## lb_control

The clock control is one row turned upside down against the drivers, with
VSS along its top edge, where the drivers' VSS rail meets it, and VDD along
its bottom edge. It holds four stages: the WE inverter, the NAND2 of CLK and
WE with the WCLK inverter, the NAND2 of CLK and WEB with the RCLK inverter,
and the NOR2 of RCLK and CLK with the PCB inverter. The WCLK and RCLK stages
are turned about y, so that their output columns fall on x = 2.24 and
5.04 um, and the outputs rise on Metal2 straight into the drivers' clock
lines. Inputs come down to the gate row on Metal2 from Metal3 tracks.

The cell is 12.60 by 5.32 um, as wide as wl_driver, and its top rail is the
lower half (0.23 um) of the drivers' VSS rail.

| Port | Layer | Position (um) | Width (um) |
|---|---|---|---|
| CLK | Metal3 along x | y = 2.87, from x = 0 | 0.20 |
| WE | Metal3 along x | y = 2.46, from x = 0 | 0.20 |
| RCLK | Metal3 along x | y = 4.12, to x = 12.60 | 0.20 |
| RCLKB | Metal3 along x | y = 4.54, to x = 12.60 | 0.20 |
| PCB | Metal3 along x | y = 2.87, to x = 12.60 | 0.20 |
| VSS | Metal3 along x | y = 5.02, to x = 12.60 | 0.30 |
| VDD | Metal3 along x | y = 0.23, to x = 12.60 | 0.30 |
| WCLK | Metal2 along y | x = 2.24, from y = 4.41 to 5.32 | 0.20 |

RCLK also leaves the top edge on Metal2 at x = 5.04 um (from y = 3.97 um),
and VSS and VDD on Metal2 at x = 0.40 and 0.95 um (0.30 um wide, the full
height). CLK and PCB share a track, CLK ending at x = 9.13 um and PCB
starting at x = 9.97 um. The Metal1 rails run from x = 0.15 to 12.30 um.

## Checks

`signoff run signoff/linebuf.toml --only drc,lvs,pex` passes both cells (24
and 20 devices matched). A scratch assembly of lb_control with wl_driver cells
stacked above it as the tiler places them (odd cells mirrored), and
bitcell_tile2x2 across the 1.0 um gap, is clean in the kit's deck, whose
runner also runs the maximal rules. Its extraction joins WCLK, RCLK, VDD and
VSS of lb_control and all eight drivers.
