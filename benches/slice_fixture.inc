* Standard fixture of the slice benches. The deck that includes it drives
* smp, smpb, rd, rdb and the slice's COL (col), through the column bus of
* bus_fixture.inc or directly.

* SUPPLIES AND BIAS
* The slice, the edge cell and the pixel array each have a supply source, so
* that i(vdd) is the slice's current alone. vddp feeds the row selects of the
* column bus.
vdd vdd 0 {vdd}
vdde vdde 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0
ibias vdde ibias dc 1u
* The edge cell's clock drivers idle with their input low, because these
* benches clock the slice from ideal sources (pedestal_driven does not).
xedge ibias vbp vss smp_idle smpb_idle vdde vss edge_left

* SLICE
xslice col out smp smpb rd rdb vbp vdd vss column_slice
cout out 0 100f
