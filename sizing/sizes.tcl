# Device sizes in um. w is the whole width of one device, split into nf fingers.

input_pair {
    model sg13_hv_pmos
    w 8.0
    l 2.0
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
