sample switch pedestal at one input level
* corner.inc and netlist.inc are written beside this deck by the runner in sizing/spice.tcl
.include corner.inc
.include netlist.inc

* switch without its dummies, main devices sized as in tgate
.subckt tgate_bare A B CK CKB VDD VSS
XN A CK B VSS sg13_hv_nmos w={n_width} l={n_length} ng=1
XP A CKB B VDD sg13_hv_pmos w={p_width} l={p_length} ng=1
.ends

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vin a 0 {vin}
ibias vdd ibias dc 1u
xedge ibias vbp vss smp_idle smpb_idle vdd vss edge_left

* CLOCKS
* CK falls at 100 ns. A positive skew moves the rising edge of CKB earlier by that much.
vck ck 0 pulse({vdd} 0 100n 1n 1n 1 2)
vckb ckb 0 pulse(0 {vdd} {100n - skew} 1n 1n 1 2)

* SWITCH AND HELD NODE
.if (balanced == 1)
xsw a b ck ckb vdd vss tgate
.else
xsw a b ck ckb vdd vss tgate_bare
.endif
xcap b vss cap_array
xbuf b out vbp vdd vss column_buffer

* Tight tolerances, because the pedestal is a few mV on a 2 V node.
.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-8 chgtol=1e-18 maxstep=0.1n

.control
* The kit build of ngspice runs two OpenMP threads unless told otherwise.
set num_threads=1
op
let vth_n = @n.xsw.xn.nsg13_hv_nmos[vth]
let vgs_n = @n.xsw.xn.nsg13_hv_nmos[vgs]
let vth_p = @n.xsw.xp.nsg13_hv_pmos[vth]
let vgs_p = @n.xsw.xp.nsg13_hv_pmos[vgs]
echo "switch_n vgs $&vgs_n vth $&vth_n"
echo "switch_p vgs $&vgs_p vth $&vth_p"

tran 0.1n 300n
meas tran tracked find v(b) at=95n
meas tran held find v(b) at=300n
let pedestal = 1000 * (held - tracked)
echo "tracked_v = $&tracked"
echo "held_v = $&held"
echo "pedestal_mv = $&pedestal"
.endc
.end
