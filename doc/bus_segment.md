# Bus segment

The bus segment is one pixel's share of the column bus: 12 um of column wire
and the pixel's row-select transmission gate between the pixel output PIX and
the bus COL. It exists for the testbench, where a ladder of 240 extracted
segments stands for the column bus of the pixel array ("coitile architecture",
section "Standard bench conditions"). The gate is an sg13_hv_nmos of 0.6/0.45 um
driven by RS and an sg13_hv_pmos of 0.6/0.4 um driven by RSB, the minimum hv
sizes of the sizing table. A transmission gate is used rather than an NMOS
alone because the NMOS reaches 1.4 Mohm at 2.0 V at ss, -40 C and 2.97 V
("Design review of the architecture", finding R8).

## Layout

The cell is 12 by 12 um, the pitch of the square pixel in both directions, so
segments stack into a column and rows of segments sit side by side at the
column pitch. The row lines run over the full width, as the pixel's row lines
would, so each segment carries one pixel's length of them. The devices, taps and
well take about 3.2 by 4.8 um in the middle of the cell.

- The NMOS sits below the PMOS, both unrotated, with current flowing across
  the column. The left diffusion of each device is PIX and the right one is
  COL.
- COL is a Metal2 wire of minimum width (0.2 um) at x = 6.0 um that runs the
  whole height, so the wire of one segment meets the next by abutment. It
  reaches the two COL diffusions through one via and a short Metal1 strip
  between the devices.
- PIX joins the two left diffusions on Metal1 and leaves by a 0.2 um Metal1
  line to the left edge.
- RS, RSB, VDD and VSS are horizontal Metal1 lines across the full width. RS
  lies over the NMOS gate contact and RSB over the PMOS gate contact, and each
  supply line lies over its own 2 um tap.
- The PMOS sits in an n-well tied to VDD by an N+ tap on thick-oxide
  diffusion, and the NMOS has a P+ substrate tap to VSS 0.5 um below its
  diffusion, well within the 20 um of LU.a and LU.b.

The n-well (4.38 to 7.62 um in x, 5.68 to 8.32 um in y) stays 5.68 um from the
bottom edge and 3.68 um from the top edge, so wells of stacked segments are
9.4 um apart and those of neighbouring columns 8.8 um apart. Metal1 keeps at
least 3.5 um from the top and bottom edges. Five abutted segments, three high
in one column and two in the next, pass the kit's KLayout deck, and their
extraction gives one COL net for each column and one RS, RSB and VDD net for
each row.

| Line | Layer | y (um) | Width (um) |
|---|---|---|---|
| VSS | Metal1 | 3.52 to 3.78 | 0.26 |
| RS | Metal1 | 3.98 to 4.18 | 0.20 |
| PIX | Metal1 | 5.50 to 5.70 | 0.20 |
| RSB | Metal1 | 7.02 to 7.22 | 0.20 |
| VDD | Metal1 | 7.42 to 7.68 | 0.26 |

## Ports

Every port is labelled at the left edge except COL, which is labelled on the
Metal2 wire at the top and at the bottom edge as one net.

| Port | Direction | Layer | Edge | Position (um) |
|---|---|---|---|---|
| COL | inout | Metal2 | top and bottom | x = 5.90 to 6.10 |
| PIX | inout | Metal1 | left | y = 5.50 to 5.70 |
| RS | input | Metal1 | left, line across the width | y = 3.98 to 4.18 |
| RSB | input | Metal1 | left, line across the width | y = 7.02 to 7.22 |
| VDD | supply | Metal1 | left, line across the width | y = 7.42 to 7.68 |
| VSS | supply | Metal1 | left, line across the width | y = 3.52 to 3.78 |

## Figures

The cell passes DRC, LVS and extraction in
`signoff run signoff/slice.toml --only drc,lvs,pex -v`. The extracted netlist
comes quickly from

    signoff extract signoff/slice.toml bus_segment

which writes build/extracted/bus_segment.spice, the same netlist that the pex
check writes to build/signoff/slice/netlists/bus_segment.spice.

| Figure | Value |
|---|---|
| footprint | 12 by 12 um, 144 um2 |
| wiring capacitance, all nets | 8.39 fF |
| COL to VSS | 0.891 fF |
| COL to PIX | 0.173 fF |
| COL to VDD | 0.113 fF |
| COL to RS | 0.098 fF |
| COL to RSB | 0.097 fF |
| COL wiring, total | 1.372 fF |
| COL load of an off segment, wiring and devices | 1.84 to 1.87 fF |

The last row adds the two COL junctions and the gate overlaps, which the
device models carry through ad, pd and the gate terms. We took it from an ac
run of the extracted netlist at 1 MHz with tt models at 27 C, RS at 0 V, RSB
and VDD at 3.3 V, PIX held at 1.25 V and COL biased in turn at 0.5, 1.25 and 2.0 V. Without
the wiring capacitors the same run gives 0.47 to 0.50 fF. The 240 segments of
the ladder therefore load the bus with about 445 fF.

    off segment load on COL
    .lib cornerMOShv.lib mos_tt
    .include bus_segment.spice
    vdd vdd 0 3.3
    vrs rs 0 0
    vrsb rsb 0 3.3
    vpix pix 0 1.25
    vcol col 0 dc 1.25 ac 1
    x1 col pix rs rsb vdd 0 bus_segment
    .control
    ac lin 1 1meg 1meg
    let c = -imag(i(vcol)) / (2 * pi * 1e6)
    print c
    .endc
    .end

## Not modelled

- The resistance of the column wire is not in the extracted netlist. COL is
  one net from the top edge to the bottom edge, and the slice is extracted
  with parasitics "c", so 12 um of Metal2 (about 60 squares at 88 mohm, or
  5.3 ohm) appears nowhere. A ladder that needs the bus RC must place a
  5.3 ohm resistor between the COL ports of neighbouring segments.
- The resistance of the row lines and supply lines, and of the short Metal1
  strip and via to the COL diffusions, is left out for the same reason.
- The segment is extracted alone, so coupling to the neighbouring columns and
  to wiring above Metal2 in a real pixel array is missing.
- The pixel itself is not drawn. PIX is a port that the bench drives.
