bitcell_pull_down {
    model sg13_lv_nmos
    w 0.3
    l 0.13
    nf 1
}

bitcell_pull_up {
    model sg13_lv_pmos
    w 0.2
    l 0.15
    nf 1
}

bitcell_access {
    model sg13_lv_nmos
    w 0.25
    l 0.14
    nf 1
}

bitcell_read {
    model sg13_lv_nmos
    w 0.4
    l 0.13
    nf 2
}
