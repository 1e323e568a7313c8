column buffer operating point for the bias margin rule
* corner.inc and netlist.inc are written beside this deck by the runner in sizing/spice.tcl
.include corner.inc
.include netlist.inc

vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vin}
ibias vdd ibias dc 1u

xedge ibias vbp vss smp_idle smpb_idle vdd vss edge_left
xbuf inp out vbp vdd vss column_buffer

.control
op
foreach device xbuf.xtail.xt xedge.xp
  let vgs = @n.{$device}.nsg13_hv_pmos[vgs]
  let vth = @n.{$device}.nsg13_hv_pmos[vth]
  let vds = @n.{$device}.nsg13_hv_pmos[vds]
  let vdss = @n.{$device}.nsg13_hv_pmos[vdss]
  let ids = @n.{$device}.nsg13_hv_pmos[ids]
  let gm = @n.{$device}.nsg13_hv_pmos[gm]
  echo "op $device source vgs $&vgs vth $&vth vds $&vds vdss $&vdss ids $&ids gm $&gm"
end
foreach device xbuf.xload.xd xbuf.xload.xo xedge.xm.xcd xedge.xm.xmd xedge.xm.xco xedge.xm.xmo
  let vgs = @n.{$device}.nsg13_hv_nmos[vgs]
  let vth = @n.{$device}.nsg13_hv_nmos[vth]
  let vds = @n.{$device}.nsg13_hv_nmos[vds]
  let vdss = @n.{$device}.nsg13_hv_nmos[vdss]
  let ids = @n.{$device}.nsg13_hv_nmos[ids]
  let gm = @n.{$device}.nsg13_hv_nmos[gm]
  echo "op $device source vgs $&vgs vth $&vth vds $&vds vdss $&vdss ids $&ids gm $&gm"
end
foreach device xbuf.xpair.xa xbuf.xpair.xb
  let vgs = @n.{$device}.nsg13_hv_pmos[vgs]
  let vth = @n.{$device}.nsg13_hv_pmos[vth]
  let vds = @n.{$device}.nsg13_hv_pmos[vds]
  let vdss = @n.{$device}.nsg13_hv_pmos[vdss]
  let ids = @n.{$device}.nsg13_hv_pmos[ids]
  let gm = @n.{$device}.nsg13_hv_pmos[gm]
  echo "op $device signal vgs $&vgs vth $&vth vds $&vds vdss $&vdss ids $&ids gm $&gm"
end
let supply = -i(vdd)
let output = v(out)
echo "node out $&output"
echo "node idd $&supply"
.endc
.end
