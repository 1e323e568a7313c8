* The 240-segment column bus from the far pixel (pix) to its near end (bus).
* The other 239 pixels sit at 1.25 V behind row selects that are off.
vdark dark 0 1.25
xbus bus pix dark vddp vss column_bus
