bitcell write margin, lowest WWL level that writes a zero in half a cycle
* The cell is first written to one at full WWL. Then WBL falls, WBLB rises
* and WWL is held at the level under test for the 5 ns high half of the
* 10 ns cycle. Twelve halvings of the interval between 0 and VDD find the
* lowest level at which Q ends below half of VDD. A level counts only when
* the first write left Q above 90% of VDD, so a cell that can't be written
* at all gives a margin of 0.
.param level=0
vdd vdd 0 {vdd}
vss vss 0 0
vwwl wwl 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {level} 10n {level} 10.05n 0)
vwbl wbl 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
vwblb wblb 0 pwl(0 0 4n 0 4.05n {vdd})
vrwl rwl 0 0
vrbl rbl 0 {vdd}
xcell wwl rwl wbl wblb rbl vdd vss bitcell_8t

.control
* The interval is kept in variables, since each run opens a plot of its own
op
let supply = v(vdd)
set supply = "$&supply"
set low = 0
set high = "$&supply"
repeat 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam level = $middle
  reset
  tran 10p 12n
  meas tran q_one find v(xcell.q) at=3.9n
  meas tran q_end find v(xcell.q) at=11.9n
  if q_one > $supply * 0.9 and q_end < $supply / 2
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let trip_v = $high
let margin_mv = ($supply - $high) * 1000
print trip_v margin_mv
.endc
.end
