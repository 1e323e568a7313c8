column buffer noise with its held node floating, for the area study
* corner.inc and netlist.inc are written beside this deck by the runner in sizing/spice.tcl
.include corner.inc
.include netlist.inc

vdd vdd 0 {vdd}
vss vss 0 0
vin source 0 dc 1.25 ac 1
ibias vdd ibias dc 1u

xedge ibias vbp vss smp_idle smpb_idle vdd vss edge_left
xbuf held out vbp vdd vss column_buffer
cout out 0 {c_load}

* HELD NODE
* The node floats in band on a noiseless 10 Gohm, as in the slice's noise
* bench, so that the pair's gate coupling feeds the buffer noise back onto
* it. c_fixed stands for the array and wiring of the drawn slice.
rhold source held 10G noisy=0
chold held 0 {c_fixed}

.control
op
let gm_pair = @n.xbuf.xpair.xa.nsg13_hv_pmos[gm]
let gm_load = @n.xbuf.xload.xo.nsg13_hv_nmos[gm]
let cgg_pair = @n.xbuf.xpair.xa.nsg13_hv_pmos[cgg]
let held = v(held)
echo "point gm_pair $&gm_pair gm_load $&gm_load cgg_pair $&cgg_pair held $&held"
noise v(out) vin dec 20 1 1G 1
setplot noise2
let pair_a = onoise_total_n.xbuf.xpair.xa.nsg13_hv_pmos_flicker
let pair_b = onoise_total_n.xbuf.xpair.xb.nsg13_hv_pmos_flicker
let load_d = onoise_total_n.xbuf.xload.xd.nsg13_hv_nmos_flicker
let load_o = onoise_total_n.xbuf.xload.xo.nsg13_hv_nmos_flicker
let pair_flicker = sqrt(pair_a * pair_a + pair_b * pair_b)
let load_flicker = sqrt(load_d * load_d + load_o * load_o)
echo "noise total $&onoise_total pair_flicker $&pair_flicker load_flicker $&load_flicker"
.endc
.end
