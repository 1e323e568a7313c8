off bus segment load on the column bus
* corner.inc and netlist.inc are written beside this deck by the runner in sizing/spice.tcl
.include corner.inc
.include netlist.inc

vdd vdd 0 {vdd}
vrs rs 0 0
vrsb rsb 0 {vdd}
vpix pix 0 1.25
vcol col 0 dc {vin} ac 1
x1 col pix rs rsb vdd 0 bus_segment

.control
ac lin 1 1meg 1meg
let load = -imag(i(vcol)) / (2 * pi * 1e6)
echo "segment_load $&load"
.endc
.end
