input_pair {
    model sg13_hv_pmos
    l 1.5
    nf 2
}
