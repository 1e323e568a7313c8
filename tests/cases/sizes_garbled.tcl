input_pair {
    model sg13_hv_pmos
    w 6.0 l
