held-sample output noise of column 0 among sixteen slices on one edge cell: sampled charge and buffer noise in hold
* The strip's schematic with extracted slices, so that VBP is shared by the
* sixteen tails and the clocks come from the edge cell's drivers as on the
* chip. COL of column 0 comes from an ideal source, the bus being the pixel's
* noise, and the other columns sit at 1.25 V with RD open.
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias dc 1u
vcol colsrc 0 dc 1.25 ac 1
vidle idle 0 1.25
vsmp smp 0 dc {vdd}
vrd rd 0 {vdd}
vrdb rdb 0 0
xleft ibias vbp smp smp_rail smpb_rail vdd vss edge_left
xcol0 col out smp_rail smpb_rail rd rdb vbp vdd vss column_slice
xcol1 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol2 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol3 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol4 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol5 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol6 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol7 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol8 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol9 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol10 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol11 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol12 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol13 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol14 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
xcol15 idle out smp_rail smpb_rail vss vdd vbp vdd vss column_slice
cout out 0 100f

* HELD NODES
* In hold the held nodes float in band on a noiseless 10 Gohm from their
* sampled level, a pole near 270 Hz, below the 1 kHz where the band starts.
* A far larger resistor lets the node's leakage move it in the operating
* point (by 0.3 V or more with 1 Tohm at 85 C), so a shift over 10 mV voids
* the run.
vlevel level 0 1.25
rbias0 xcol0.h level 10G noisy=0
rbias1 xcol1.h idle 10G noisy=0
rbias2 xcol2.h idle 10G noisy=0
rbias3 xcol3.h idle 10G noisy=0
rbias4 xcol4.h idle 10G noisy=0
rbias5 xcol5.h idle 10G noisy=0
rbias6 xcol6.h idle 10G noisy=0
rbias7 xcol7.h idle 10G noisy=0
rbias8 xcol8.h idle 10G noisy=0
rbias9 xcol9.h idle 10G noisy=0
rbias10 xcol10.h idle 10G noisy=0
rbias11 xcol11.h idle 10G noisy=0
rbias12 xcol12.h idle 10G noisy=0
rbias13 xcol13.h idle 10G noisy=0
rbias14 xcol14.h idle 10G noisy=0
rbias15 xcol15.h idle 10G noisy=0
eheld held 0 xcol0.h 0 1

* HOLD CAPACITANCE
* A current into the held net in hold, read at the settled output
iheld 0 xcol0.h dc 0 ac 0

.include noise_method.inc
.end
