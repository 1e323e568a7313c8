# Input pair

The input pair of the column buffer is two sg13_hv_pmos devices of 8/1.5 um, each
split into four units of 2/1.5 um. The units stand in two columns of six gates,
with a dummy at both ends of each column:

| Row | Left column | Right column |
|---|---|---|
| 1 | dummy | dummy |
| 2 | A | B |
| 3 | B | A |
| 4 | B | A |
| 5 | A | B |
| 6 | dummy | dummy |

Device A has its gate on INP and its drain on DP, device B its gate on INN and
its drain on DN. Each column is the ABBA row of the architecture, and the right
column is its mirror, so both devices share one centroid in x and in y. The
rows are turned by 90 degrees, with current flowing along the column, because
a row of six gates with shared diffusion would not fit the 12 um pitch at the
2 um length of the first pair, and the columns keep the 2 um unit width. Turned, the cell is 8.64 um wide.

Neighbouring units share their diffusion contacts. Sources and drains
alternate down each column, and every unit of A or B has a source on one side
and a drain on the other. A dummy's gate and outer terminal are tied to the
common source CS, which holds it off. Its inner terminal is the drain of the
unit beside it, so each drain carries two dummy junctions and the loading is
balanced. The schematic lists the four dummies as devices for that reason,
because they are not shorted and LVS keeps them.

## Wiring

| Net | Layer and route |
|---|---|
| INP, INN | Metal2 lines outside each column over the gate contacts, joined across on Metal3 above the first row |
| DP, DN | Metal2 lines over each column, joined across on Metal3 below the last row |
| CS | Metal1 bars across the gap between the columns, a Metal2 line in the gap, and the guard ring |

The pair sits in its own n-well tied to CS, so the devices have no body effect,
inside an N+ guard ring on thick-oxide tap diffusion that is also the well tie.
The well encloses the ring by 0.62 um (NW.e1). A neighbouring n-well on another
net must keep 1.8 um away (NW.b1), which the tiler has to respect.

## Figures

From `signoff run signoff/slice.toml` on this cell, at commit 3ace181:

| Figure | Value |
|---|---|
| footprint | 8.64 by 14.22 um, 122.9 um2 |
| wiring capacitance | 20.2 fF |
| INP to INN coupling | 5.2 fF |

The INP to INN coupling comes mostly from the two gate lines, which run side by
side, and from their Metal3 joins. In hold, INP is the held node and INN the
buffer output, so this coupling feeds a part of the output back onto the held
node.

The pair's gate capacitance sets the sampled noise. While the slice tracks,
the held node sees the whole gate capacitance to CS, which the buffer takes
off again once it settles in hold, so the switch's kT/C charge ends on less
capacitance than it was taken on. The tail and pair noise on CS also reaches
the held net through the same capacitance and is frozen with it. A shorter
gate lowers the noise but raises the pedestal through the strip's drivers
and lowers the loop gain. At 1.5 um the held-sample noise of the strip is
497.6 uV at ff, 85 C, 2.97 V with fast passives and 492.1 uV at ss, 85 C,
3.3 V with fast passives, under the 500 uV of the noise rows, and the
pedestal through the drivers is 3.51 mV at ff_cold and 4.75 mV at ff, 85 C,
2.97 V with fast passives, under its 5 mV (doc/column_slice.md).

## Ports

| Port | Layer | Edge |
|---|---|---|
| INP | Metal2 | top |
| INN | Metal2 | top |
| CS | Metal2 | top |
| DP | Metal2 | bottom |
| DN | Metal2 | bottom |
