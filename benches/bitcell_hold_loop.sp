bitcell hold margin from noise sources in the latch loop
* The two inverters of the extracted latch are closed into a loop through a
* series noise source at each input, of equal size and opposite sense, as in
* Seevinck's definition of the static noise margin. Swept down from a held
* zero and up from a held one, the loop flips where the source equals the
* margin of that state.
vdd vdd 0 {vdd}
vss vss 0 0
vword word 0 0
vbit bit 0 {vdd}
xa word word bit bit bit vdd vss bitcell_8t
xb word word bit bit bit vdd vss bitcell_8t
vnoise noise 0 0
eloop_q xa.q 0 vol='v(xb.q) - v(noise)'
eloop_qb xb.qb 0 vol='v(xa.qb) + v(noise)'

.control
* Levels are kept in variables, since each analysis opens a plot of its own
op
let half = v(vdd) / 2
let below = -half
set top = "$&half"
set bottom = "$&below"
dc vnoise $top $bottom -1m
meas dc flip_zero find v(noise) when v(xa.qb) = $top cross=1
set zero_flip = "$&flip_zero"
dc vnoise $bottom $top 1m
meas dc flip_one find v(noise) when v(xa.qb) = $top cross=1
let zero_mv = -$zero_flip * 1000
let one_mv = flip_one * 1000
let snm_mv = one_mv
if zero_mv < one_mv
  let snm_mv = zero_mv
end
print zero_mv one_mv snm_mv
.endc
.end
