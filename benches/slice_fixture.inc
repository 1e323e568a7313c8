* Standard fixture of the slice benches. The deck that includes it drives
* pix (the far pixel), smp, smpb, rd and rdb.

* SUPPLIES AND BIAS
* The slice, the edge cell and the pixel array each have a supply source, so
* that i(vdd) is the slice's current alone.
vdd vdd 0 {vdd}
vdde vdde 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0
ibias vdde ibias dc 1u
xedge ibias vbp vdde vss edge_left

* COLUMN BUS AND SLICE
vdark dark 0 1.25
xbus col pix dark vddp vss column_bus
xslice col out smp smpb rd rdb vbp vdd vss column_slice
cout out 0 100f
