v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -480 -400 0 0 {name=p1 lab=COL}
C {opin.sym} -480 -360 0 0 {name=p2 lab=OUT}
C {ipin.sym} -480 -320 0 0 {name=p3 lab=SMP}
C {ipin.sym} -480 -280 0 0 {name=p4 lab=SMPB}
C {ipin.sym} -480 -240 0 0 {name=p5 lab=RD}
C {ipin.sym} -480 -200 0 0 {name=p6 lab=RDB}
C {ipin.sym} -480 -160 0 0 {name=p7 lab=VBP}
C {iopin.sym} -480 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -480 -80 0 0 {name=p9 lab=VSS}
C {tgate.sym} -160 -200 0 0 {name=XSAMPLE}
C {lab_pin.sym} -240 -200 0 0 {name=l1 sig_type=std_logic lab=COL}
C {lab_pin.sym} -80 -200 0 1 {name=l2 sig_type=std_logic lab=H}
C {lab_pin.sym} -180 -260 1 0 {name=l3 sig_type=std_logic lab=SMP}
C {lab_pin.sym} -180 -140 3 0 {name=l4 sig_type=std_logic lab=SMPB}
C {lab_pin.sym} -140 -260 1 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -140 3 0 {name=l6 sig_type=std_logic lab=VSS}
C {cap_array.sym} -160 80 0 0 {name=XHOLD}
C {lab_pin.sym} -160 20 1 0 {name=l7 sig_type=std_logic lab=H}
C {lab_pin.sym} -160 140 3 0 {name=l8 sig_type=std_logic lab=VSS}
C {tail_source.sym} 160 -360 0 0 {name=XTAIL}
C {lab_pin.sym} 160 -300 3 0 {name=l9 sig_type=std_logic lab=CS}
C {lab_pin.sym} 80 -340 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 160 -420 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {input_pair.sym} 160 -120 0 0 {name=XPAIR}
C {lab_pin.sym} 80 -140 0 0 {name=l12 sig_type=std_logic lab=H}
C {lab_pin.sym} 80 -100 0 0 {name=l13 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 140 -60 3 0 {name=l14 sig_type=std_logic lab=DP}
C {lab_pin.sym} 180 -60 3 0 {name=l15 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 160 -180 1 0 {name=l16 sig_type=std_logic lab=CS}
C {load_mirror.sym} 160 120 0 0 {name=XLOAD}
C {lab_pin.sym} 140 60 1 0 {name=l17 sig_type=std_logic lab=DP}
C {lab_pin.sym} 180 60 1 0 {name=l18 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 160 180 3 0 {name=l19 sig_type=std_logic lab=VSS}
C {tgate.sym} 480 -120 0 0 {name=XREAD}
C {lab_pin.sym} 400 -120 0 0 {name=l20 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 560 -120 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 460 -180 1 0 {name=l22 sig_type=std_logic lab=RD}
C {lab_pin.sym} 460 -60 3 0 {name=l23 sig_type=std_logic lab=RDB}
C {lab_pin.sym} 500 -180 1 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -60 3 0 {name=l25 sig_type=std_logic lab=VSS}
C {cap_array.sym} 440 120 0 0 {name=XBAND1}
C {lab_pin.sym} 440 60 1 0 {name=l26 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 440 180 3 0 {name=l27 sig_type=std_logic lab=VSS}
C {cap_array.sym} 600 120 0 0 {name=XBAND2}
C {lab_pin.sym} 600 60 1 0 {name=l28 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 600 180 3 0 {name=l29 sig_type=std_logic lab=VSS}
