bitcell write trip point under a slow WWL ramp
* The cell is written to one at full WWL. Then WBL falls, WBLB rises and WWL
* ramps from 0 to VDD over 500 ns, slow enough for the latch to follow, and
* the level at which Q falls through QB is the static write trip point.
vdd vdd 0 {vdd}
vss vss 0 0
vwwl wwl 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 505n {vdd})
vwbl wbl 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
vwblb wblb 0 pwl(0 0 4n 0 4.05n {vdd})
vrwl rwl 0 0
vrbl rbl 0 {vdd}
xcell wwl rwl wbl wblb rbl vdd vss bitcell_8t

.control
tran 100p 510n
meas tran q_one find v(xcell.q) at=3.9n
meas tran supply find v(vdd) at=3.9n
meas tran trip_v find v(wwl) when v(xcell.q) = v(xcell.qb) td=5n cross=1
let margin_mv = (supply - trip_v) * 1000
if q_one < supply * 0.9
  let margin_mv = 0
end
print margin_mv
.endc
.end
