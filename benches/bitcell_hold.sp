bitcell hold butterfly, each latch node forced in turn
* Both word lines are low and the bit lines at the supply. In xa the source
* forces Q and QB follows through one inverter; in xb it forces QB and Q
* follows. tools/snm.tcl reads both curves and finds the largest square.
vdd vdd 0 {vdd}
vss vss 0 0
vword word 0 0
vbit bit 0 {vdd}
xa word word bit bit bit vdd vss bitcell_8t
xb word word bit bit bit vdd vss bitcell_8t
vsweep sweep 0 0
eforce_q xa.q 0 sweep 0 1
eforce_qb xb.qb 0 sweep 0 1

.control
op
let supply = v(vdd)
dc vsweep 0 $&supply 1m
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt v(xa.qb) v(xb.q)
let points = length(v(sweep))
print points
.endc
.end
