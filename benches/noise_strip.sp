held-sample output noise of column 0 on the strip: sampled charge and buffer noise in hold
* VBP is shared by the sixteen tails as on the chip. COL of column 0 comes
* from an ideal source, the bus being the pixel's noise, and the other
* columns sit at 1.25 V with RD open.
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias dc 1u
vcol colsrc 0 dc 1.25 ac 1
vidle idle 0 1.25
vsmp smp 0 dc {vdd}
vrd rd 0 {vdd}
vrdb rdb 0 0
xstrip idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle col
+ out smp
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdb
+ ibias vdd vss column_strip16
cout out 0 100f

* HELD NODES
* In hold the held nodes float in band on a noiseless 10 Gohm from their
* sampled level, a pole near 270 Hz, below the 1 kHz where the band starts.
* A far larger resistor lets the node's leakage move it in the operating
* point (by 0.3 V or more with 1 Tohm at 85 C), so a shift over 10 mV voids
* the run.
vlevel level 0 1.25
rbias0 xstrip.xcol[0].h level 10G noisy=0
rbias1 xstrip.xcol[1].h idle 10G noisy=0
rbias2 xstrip.xcol[2].h idle 10G noisy=0
rbias3 xstrip.xcol[3].h idle 10G noisy=0
rbias4 xstrip.xcol[4].h idle 10G noisy=0
rbias5 xstrip.xcol[5].h idle 10G noisy=0
rbias6 xstrip.xcol[6].h idle 10G noisy=0
rbias7 xstrip.xcol[7].h idle 10G noisy=0
rbias8 xstrip.xcol[8].h idle 10G noisy=0
rbias9 xstrip.xcol[9].h idle 10G noisy=0
rbias10 xstrip.xcol[10].h idle 10G noisy=0
rbias11 xstrip.xcol[11].h idle 10G noisy=0
rbias12 xstrip.xcol[12].h idle 10G noisy=0
rbias13 xstrip.xcol[13].h idle 10G noisy=0
rbias14 xstrip.xcol[14].h idle 10G noisy=0
rbias15 xstrip.xcol[15].h idle 10G noisy=0
eheld held 0 xstrip.xcol[0].h 0 1

* HOLD CAPACITANCE
* A current into the held net in hold, read at the settled output
iheld 0 xstrip.xcol[0].h dc 0 ac 0

.include noise_method.inc
.end
