bitcell read, RBL of a 16-word column discharged by one cell
* Words 1 to 15 are written to one, so that their stacks are off, and word 0
* to zero. RBL is then precharged by a pmos of the size planned for the
* periphery and left floating under the 16 cells and wire_cap, the wire from
* the array to the read buffer with the buffer's input. RWL0 rises at 6.5 ns,
* and the figure is the time from RWL0 at half of VDD to RBL at half of VDD.
.param wire_cap=10f
vdd vdd 0 {vdd}
vss vss 0 0
vwbl wbl 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
vwblb wblb 0 pwl(0 0 2.5n 0 2.55n {vdd})
vwwl_rest wwl_rest 0 pwl(0 0 0.5n 0 0.55n {vdd} 2n {vdd} 2.05n 0)
vwwl0 wwl0 0 pwl(0 0 3n 0 3.05n {vdd} 4.5n {vdd} 4.55n 0)
vrwl_rest rwl_rest 0 0
vrwl0 rwl0 0 pwl(0 0 6.5n 0 6.55n {vdd})
vpre pre 0 pwl(0 0 6n 0 6.05n {vdd})
xpre rbl pre vdd vdd sg13_lv_pmos w=1u l=0.13u
cwire rbl 0 {wire_cap}
x0 wwl0 rwl0 wbl wblb rbl vdd vss bitcell_8t
x1 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x2 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x3 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x4 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x5 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x6 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x7 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x8 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x9 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x10 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x11 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x12 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x13 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x14 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t
x15 wwl_rest rwl_rest wbl wblb rbl vdd vss bitcell_8t

.control
tran 5p 10n
meas tran supply find v(vdd) at=6n
meas tran q_zero find v(x0.q) at=6n
meas tran rbl_start find v(rbl) at=6.5n
meas tran rbl_time trig v(rwl0) val=$&supply/2 rise=1 targ v(rbl) val=$&supply/2 fall=1
let rbl_time_ns = rbl_time * 1e9
print rbl_time_ns
.endc
.end
