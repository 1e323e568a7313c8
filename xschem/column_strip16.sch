v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -480 -200 0 0 {name=p1 lab=COL[15:0]}
C {opin.sym} -480 -160 0 0 {name=p2 lab=OUT}
C {ipin.sym} -480 -120 0 0 {name=p3 lab=SMP}
C {ipin.sym} -480 -40 0 0 {name=p5 lab=RD[15:0]}
C {ipin.sym} -480 0 0 0 {name=p6 lab=RDB[15:0]}
C {iopin.sym} -480 40 0 0 {name=p7 lab=IBIAS}
C {iopin.sym} -480 80 0 0 {name=p8 lab=VDD}
C {iopin.sym} -480 120 0 0 {name=p9 lab=VSS}
C {edge_left.sym} -160 0 0 0 {name=XLEFT}
C {lab_pin.sym} -240 20 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -80 20 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -240 -20 0 0 {name=l16 sig_type=std_logic lab=SMP}
C {lab_pin.sym} -80 -20 0 1 {name=l17 sig_type=std_logic lab=SMP_RAIL}
C {lab_pin.sym} -80 0 0 1 {name=l18 sig_type=std_logic lab=SMPB_RAIL}
C {lab_pin.sym} -160 -60 1 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -160 60 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {column_slice.sym} 160 0 0 0 {name=XCOL[15:0]}
C {lab_pin.sym} 120 -100 1 0 {name=l5 sig_type=std_logic lab=COL[15:0]}
C {lab_pin.sym} 260 0 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 60 -40 0 0 {name=l7 sig_type=std_logic lab=SMP_RAIL}
C {lab_pin.sym} 60 -20 0 0 {name=l8 sig_type=std_logic lab=SMPB_RAIL}
C {lab_pin.sym} 120 100 3 0 {name=l9 sig_type=std_logic lab=RD[15:0]}
C {lab_pin.sym} 160 100 3 0 {name=l10 sig_type=std_logic lab=RDB[15:0]}
C {lab_pin.sym} 60 20 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 200 -100 1 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 100 3 0 {name=l13 sig_type=std_logic lab=VSS}
C {edge_right.sym} 480 0 0 0 {name=XRIGHT}
C {lab_pin.sym} 480 -60 1 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 60 3 0 {name=l15 sig_type=std_logic lab=VSS}
