* bitcell_8t, written by sizing/netlist.tcl from the sizing table
.subckt bitcell_8t WWL RWL WBL WBLB RBL VDD VSS
XPUA Q QB VDD VDD sg13_lv_pmos w=0.2u l=0.15u ng=1
XPDA Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPUB QB Q VDD VDD sg13_lv_pmos w=0.2u l=0.15u ng=1
XPDB QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XACA WBL WWL Q VSS sg13_lv_nmos w=0.25u l=0.14u ng=1
XACB WBLB WWL QB VSS sg13_lv_nmos w=0.25u l=0.14u ng=1
XRDL MID QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=2
XRDU RBL RWL MID VSS sg13_lv_nmos w=0.4u l=0.13u ng=2
.ends
