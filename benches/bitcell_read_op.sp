bitcell read current and RBL discharge time from operating points
* The same column as the read bench, with QB of word 0 forced to VDD (a stored
* zero) and QB of words 1 to 15 to ground, RWL0 high and the precharge device
* off. A DC sweep of RBL from VDD down to half of VDD gives the stack current
* I, and an AC run at three quarters of VDD the capacitance C of RBL. The
* discharge time is C times the integral of dV / I over the swing.
.param wire_cap=10f
vdd vdd 0 {vdd}
vss vss 0 0
vbit bit 0 {vdd}
vword word 0 0
vrwl0 rwl0 0 {vdd}
vrbl rbl 0 dc {vdd} ac 1
xpre rbl vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
cwire rbl 0 {wire_cap}
x0 word rwl0 bit bit rbl vdd vss bitcell_8t
vqb0 x0.qb 0 {vdd}
x1 word word bit bit rbl vdd vss bitcell_8t
x2 word word bit bit rbl vdd vss bitcell_8t
x3 word word bit bit rbl vdd vss bitcell_8t
x4 word word bit bit rbl vdd vss bitcell_8t
x5 word word bit bit rbl vdd vss bitcell_8t
x6 word word bit bit rbl vdd vss bitcell_8t
x7 word word bit bit rbl vdd vss bitcell_8t
x8 word word bit bit rbl vdd vss bitcell_8t
x9 word word bit bit rbl vdd vss bitcell_8t
x10 word word bit bit rbl vdd vss bitcell_8t
x11 word word bit bit rbl vdd vss bitcell_8t
x12 word word bit bit rbl vdd vss bitcell_8t
x13 word word bit bit rbl vdd vss bitcell_8t
x14 word word bit bit rbl vdd vss bitcell_8t
x15 word word bit bit rbl vdd vss bitcell_8t
vqb1 x1.qb 0 0
vqb2 x2.qb 0 0
vqb3 x3.qb 0 0
vqb4 x4.qb 0 0
vqb5 x5.qb 0 0
vqb6 x6.qb 0 0
vqb7 x7.qb 0 0
vqb8 x8.qb 0 0
vqb9 x9.qb 0 0
vqb10 x10.qb 0 0
vqb11 x11.qb 0 0
vqb12 x12.qb 0 0
vqb13 x13.qb 0 0
vqb14 x14.qb 0 0
vqb15 x15.qb 0 0

.control
* Levels are kept in variables, since each analysis opens a plot of its own
op
let current_ua = -i(vrbl) * 1e6
let three_quarters = v(vdd) * 0.75
let half = v(vdd) / 2
set supply = "$&v(vdd)"
set three_quarters = "$&three_quarters"
set half = "$&half"
set current_ua = "$&current_ua"
dc vrbl $half $supply 5m
let per_farad = vecmax(integ(-1 / i(vrbl)))
set per_farad = "$&per_farad"
alter vrbl dc = $three_quarters
ac lin 1 1meg 1meg
let cap_ff = abs(imag(i(vrbl))) / (2 * pi * 1e6) * 1e15
let time_ns = cap_ff * 1e-15 * $per_farad * 1e9
let current_ua = $current_ua
print current_ua cap_ff time_ns
.endc
.end
