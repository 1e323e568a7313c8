# coitile

coitile is the column readout of an image-sensor test tile on IHP SG13G2. Every
column of the pixel array ends in a 12 um wide slice that samples the pixel level
from the column bus onto a 50 fF MIM capacitor through a charge-balanced hv
transmission gate, and buffers the held level onto a shared output bus with a
five-transistor hv amplifier in unity feedback and a read switch. Sixteen slices
and two edge cells, one of which holds the bias turn-around and the sample
clock drivers, form a strip. The customer's priority is least area per
column.

Below the strip sits an 8T SRAM line buffer of 16 words by 8 bits at 1.2 V, one
ADC byte for each column. Every cell is drawn by a Magic Tcl procedure with the
kit's device generators, and its schematic is written apart from the layout, so
that LVS compares two independent descriptions.

## Set-up and test

    make          # every layout, netlist and report from source into build/
    make test     # the project's own tests

`make mag` redraws the committed cells in mag/ from tcl/, `make docs` refreshes
the committed reports doc/sizing.md, doc/pedestal.md and doc/area.md from build/doc/,
`make benches` refreshes the generated bench files in benches/, and
`make signoff` runs the sign-off. After a sign-off run, `make confirm` checks
every figure of the slice against its confirming bench or the hand analysis. `make lock` copies the locked limits into
signoff/. `make test` fails when a committed cell or report is stale.

## Tools

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), Magic
8.3, ngspice, KLayout, xschem 3.4, Netgen, tclsh with tcllib, and the machine's
`signoff` command. `signoff run signoff/slice.toml` judges the slice, and only a
last line of `SIGNOFF PASS` is signed off. Items not met yet stand in
signoff/pending with their reasons. `signoff run signoff/slice_noise.toml` judges
the noise of the extracted strip at the slice's corners and at the two hot
crossings with fast passives, which need corners of their own.
`signoff run signoff/linebuf.toml` judges the line buffer. The xschem here is
3.4.7, a later release of 3.4.

CI runs `.ci/run`, which installs what is missing, builds, tests, runs the
sign-off and prints signoff/pending.
