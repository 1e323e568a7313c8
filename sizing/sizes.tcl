# Device sizes in um. w is the whole width of one device, split into nf fingers.

input_pair {
    model sg13_hv_pmos
    w 8.0
    l 1.5
    nf 4
}

load_mirror {
    model sg13_hv_nmos
    w 2.0
    l 8.0
    nf 1
}

tail_source {
    model sg13_hv_pmos
    w 4.0
    l 4.0
    nf 1
}

cascode_mirror {
    model sg13_hv_nmos
    w 2.0
    l 4.0
    nf 1
    cascode_w 2.0
    cascode_l 4.0
}

bias_diode {
    model sg13_hv_pmos
    w 4.0
    l 4.0
    nf 1
}

sample_switch_n {
    model sg13_hv_nmos
    w 0.6
    l 0.45
    nf 1
}

sample_switch_p {
    model sg13_hv_pmos
    w 0.6
    l 0.4
    nf 1
}

tgate_n {
    model sg13_hv_nmos
    w 0.6
    l 0.45
    nf 1
    dummy_w 0.22
}

tgate_p {
    model sg13_hv_pmos
    w 0.6
    l 0.4
    nf 1
    dummy_w 0.17
}

cap_unit {
    model cap_cmim
    w 4.03
    l 4.03
    nf 1
}

row_select_n {
    model sg13_hv_nmos
    w 0.6
    l 0.45
    nf 1
}

row_select_p {
    model sg13_hv_pmos
    w 0.6
    l 0.4
    nf 1
}

# Sample clock drivers in edge_left. SMP passes the input and smp inverters,
# and SMPB is the smpb inverter's output of the driven SMP rail, so that its
# lag follows the rail's own edge at every corner.
driver_input_n {
    model sg13_hv_nmos
    w 1.0
    l 0.45
    nf 1
}

driver_input_p {
    model sg13_hv_pmos
    w 2.0
    l 0.4
    nf 1
}

driver_smp_n {
    model sg13_hv_nmos
    w 0.8
    l 0.45
    nf 1
}

driver_smp_p {
    model sg13_hv_pmos
    w 1.2
    l 0.4
    nf 1
}

driver_smpb_n {
    model sg13_hv_nmos
    w 0.8
    l 0.45
    nf 1
}

driver_smpb_p {
    model sg13_hv_pmos
    w 5.0
    l 0.4
    nf 1
}

# 8T bitcell. Every device is 0.3 um wide, the width of a diffusion under one
# contact, so that each diffusion strip of the cell is straight. Reads never
# touch the latch, so the cell ratio is 1 (doc/bitcell.md).
bitcell_pull_down {
    model sg13_lv_nmos
    w 0.3
    l 0.13
    nf 1
}

bitcell_pull_up {
    model sg13_lv_pmos
    w 0.3
    l 0.13
    nf 1
}

bitcell_access {
    model sg13_lv_nmos
    w 0.3
    l 0.13
    nf 1
}

bitcell_read {
    model sg13_lv_nmos
    w 0.3
    l 0.13
    nf 1
}

# LINE BUFFER PERIPHERY
# Word line drivers, one NAND2 and one inverter for each of WWL and RWL of a
# word. A word line carries 16 access or read gates of 0.3/0.13 um and
# 36.5 um of Metal3, about 15 fF.
wl_nand_n {
    model sg13_lv_nmos
    w 0.6
    l 0.13
    nf 1
}

wl_nand_p {
    model sg13_lv_pmos
    w 0.6
    l 0.13
    nf 1
}

wl_inv_n {
    model sg13_lv_nmos
    w 0.6
    l 0.13
    nf 1
}

wl_inv_p {
    model sg13_lv_pmos
    w 1.2
    l 0.13
    nf 1
}

# Write driver, one for each bit. WBL and WBLB are NAND2 outputs of WE and
# the data, so both stand high outside a write cycle. The series nmos pull a
# bit line low against the cell's 0.3 um pull-up through its access device.
wd_inv_n {
    model sg13_lv_nmos
    w 0.3
    l 0.13
    nf 1
}

wd_inv_p {
    model sg13_lv_pmos
    w 0.6
    l 0.13
    nf 1
}

wd_nand_n {
    model sg13_lv_nmos
    w 1.0
    l 0.13
    nf 1
}

wd_nand_p {
    model sg13_lv_pmos
    w 1.0
    l 0.13
    nf 1
}

# RBL precharge, one for each bit: the 1/0.13 um pmos that the bitcell's
# read benches already assume (doc/bitcell.md)
rbl_precharge_p {
    model sg13_lv_pmos
    w 1.0
    l 0.13
    nf 1
}

# Read buffer, one for each bit: an inverter on RBL skewed high (wide pmos,
# narrow nmos), so that it turns as soon as RBL leaves VDD, then a
# transmission-gate latch, open while RCLK is high. The output inverter
# drives the Q pin, the feedback inverter only the latch node.
rb_sense_n {
    model sg13_lv_nmos
    w 0.3
    l 0.13
    nf 1
}

rb_sense_p {
    model sg13_lv_pmos
    w 1.0
    l 0.13
    nf 1
}

rb_pass_n {
    model sg13_lv_nmos
    w 0.3
    l 0.13
    nf 1
}

rb_pass_p {
    model sg13_lv_pmos
    w 0.3
    l 0.13
    nf 1
}

rb_out_n {
    model sg13_lv_nmos
    w 0.6
    l 0.13
    nf 1
}

rb_out_p {
    model sg13_lv_pmos
    w 1.2
    l 0.13
    nf 1
}

rb_keep_n {
    model sg13_lv_nmos
    w 0.3
    l 0.13
    nf 1
}

rb_keep_p {
    model sg13_lv_pmos
    w 0.3
    l 0.13
    nf 1
}

# Clock control of the line buffer. The drivers of WCLK, RCLK and PCB each
# carry 16 NAND inputs or 8 precharge gates and up to 60 um of wire, about
# 50 fF.
ctl_inv_n {
    model sg13_lv_nmos
    w 0.3
    l 0.13
    nf 1
}

ctl_inv_p {
    model sg13_lv_pmos
    w 0.6
    l 0.13
    nf 1
}

ctl_nand_n {
    model sg13_lv_nmos
    w 1.0
    l 0.13
    nf 1
}

ctl_nand_p {
    model sg13_lv_pmos
    w 1.0
    l 0.13
    nf 1
}

ctl_nor_n {
    model sg13_lv_nmos
    w 0.6
    l 0.13
    nf 1
}

ctl_nor_p {
    model sg13_lv_pmos
    w 1.2
    l 0.13
    nf 1
}

ctl_drive_n {
    model sg13_lv_nmos
    w 1.2
    l 0.13
    nf 1
}

ctl_drive_p {
    model sg13_lv_pmos
    w 2.4
    l 0.13
    nf 1
}
