bitcell hold butterfly, each latch node forced in turn
* Both word lines are low and the bit lines at the supply. The first sweep
* forces Q through a 1 mohm link and QB follows through one inverter; the
* second opens that link and forces QB, and Q follows through the other
* inverter of the same cell. tools/snm.tcl reads both curves and finds the
* largest square.
vdd vdd 0 {vdd}
vss vss 0 0
vword word 0 0
vbit bit 0 {vdd}
xcell word word bit bit bit vdd vss bitcell_8t
vsweep sweep 0 0
eforce_q force_q 0 sweep 0 1
eforce_qb force_qb 0 sweep 0 1
rlink_q force_q xcell.q 1e-3
rlink_qb force_qb xcell.qb 1e15

.control
op
let supply = v(vdd)
set supply = "$&supply"
dc vsweep 0 $supply 1m
alter rlink_q = 1e15
alter rlink_qb = 1e-3
dc vsweep 0 $supply 1m
* The first sweep is plot dc1, after the operating point's op1
let forced_q = dc1.v(xcell.qb)
let forced_qb = v(xcell.q)
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt forced_q forced_qb
let points = length(v(sweep))
print points
.endc
.end
