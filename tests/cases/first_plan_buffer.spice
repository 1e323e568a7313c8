* column buffer of the first plan: cascoded 2/4 and 2/2 tail, 2/4 load
.subckt first_plan_buffer INP OUT VBP VBPC VDD VSS
XA DP INP CS CS sg13_hv_pmos w=8u l=2u ng=4
XB OUT OUT CS CS sg13_hv_pmos w=8u l=2u ng=4
XD DP DP VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XO OUT DP VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XT X VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XC CS VBPC X VDD sg13_hv_pmos w=2u l=2u ng=1
.ends

.subckt first_plan_bias IBIAS VBP VBPC VDD VSS
XM IBIAS VBPC VSS cascode_mirror
XP VBP VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XPC VBPC VBPC VBP VDD sg13_hv_pmos w=2u l=2u ng=1
.ends
