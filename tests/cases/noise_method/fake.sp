stand-in column for the noise method: a resistor for the switch, a diode whose current follows the input
* COL reaches the held node through rswitch and voffset, so the held node
* sits offset below its level in hold. The diode's current rises with the
* input (direction 1) or falls with it (direction -1), so its noise at OUT
* is largest at the other end of the range.
.param vdd=3.3 offset=0 direction=1
vdd vdd 0 {vdd}
vcol colsrc 0 dc 1.25 ac 1
vsmp smp 0 dc {vdd}
vlevel level 0 1.25
rswitch col switched 10k
voffset switched h dc {offset}
chold h 0 50f
rbias0 h level 10G noisy=0
eheld held 0 h 0 1
iheld 0 h dc 0 ac 0
ediode drive 0 value={1.5 + {direction} * (v(col) - 1.25)}
rdiode drive anode 100k
ddiode anode 0 dtest
.model dtest d
ebuffer out sum h 0 1
esum sum 0 anode 0 1
cout out 0 100f
.include noise_method.inc
.end
