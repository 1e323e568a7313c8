* tap
.subckt tap VDD
XN VDD VDD VDD VDD sg13_hv_nmos w=1u l=1u
.ends
