* input_pair, written by sizing/netlist.tcl from the sizing table
.subckt input_pair INP INN DP DN CS
XA DP INP CS CS sg13_hv_pmos w=6u l=1.5u ng=2
XB DN INN CS CS sg13_hv_pmos w=6u l=1.5u ng=2
XDA1 DP CS CS CS sg13_hv_pmos w=3u l=1.5u ng=1
XDA2 DP CS CS CS sg13_hv_pmos w=3u l=1.5u ng=1
XDB1 DN CS CS CS sg13_hv_pmos w=3u l=1.5u ng=1
XDB2 DN CS CS CS sg13_hv_pmos w=3u l=1.5u ng=1
.ends
