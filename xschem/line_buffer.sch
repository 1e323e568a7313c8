v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -1200 -360 0 0 {name=p2 lab=WE}
C {ipin.sym} -1200 -320 0 0 {name=p3 lab=SEL[15:0]}
C {ipin.sym} -1200 -280 0 0 {name=p4 lab=D[7:0]}
C {opin.sym} -1200 -240 0 0 {name=p5 lab=Q[7:0]}
C {iopin.sym} -1200 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1200 -160 0 0 {name=p7 lab=VSS}
C {lb_control.sym} -800 300 0 0 {name=XCTL}
C {lab_pin.sym} -880 280 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -880 320 0 0 {name=l2 sig_type=std_logic lab=WE}
C {lab_pin.sym} -720 260 0 1 {name=l3 sig_type=std_logic lab=WCLK}
C {lab_pin.sym} -720 280 0 1 {name=l4 sig_type=std_logic lab=RCLK}
C {lab_pin.sym} -720 320 0 1 {name=l5 sig_type=std_logic lab=RCLKB}
C {lab_pin.sym} -720 340 0 1 {name=l6 sig_type=std_logic lab=PCB}
C {lab_pin.sym} -800 220 1 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -800 380 3 0 {name=l8 sig_type=std_logic lab=VSS}
C {wl_driver.sym} -400 0 0 0 {name=XWL[7:0]}
C {lab_pin.sym} -480 -40 0 0 {name=l9 sig_type=std_logic lab=SEL[14:0:2]}
C {lab_pin.sym} -480 -20 0 0 {name=l10 sig_type=std_logic lab=SEL[15:1:2]}
C {lab_pin.sym} -480 20 0 0 {name=l11 sig_type=std_logic lab=WCLK}
C {lab_pin.sym} -480 40 0 0 {name=l12 sig_type=std_logic lab=RCLK}
C {lab_pin.sym} -320 -40 0 1 {name=l13 sig_type=std_logic lab=WWL[14:0:2]}
C {lab_pin.sym} -320 -20 0 1 {name=l14 sig_type=std_logic lab=RWL[14:0:2]}
C {lab_pin.sym} -320 20 0 1 {name=l15 sig_type=std_logic lab=WWL[15:1:2]}
C {lab_pin.sym} -320 40 0 1 {name=l16 sig_type=std_logic lab=RWL[15:1:2]}
C {lab_pin.sym} -400 -80 1 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 80 3 0 {name=l18 sig_type=std_logic lab=VSS}
C {bitcell_8t.sym} 0 0 0 0 {name=XC[127:0]}
C {lab_pin.sym} -80 -20 0 0 {name=l19 sig_type=std_logic lab=WWL[15:0]*8}
C {lab_pin.sym} -80 0 0 0 {name=l20 sig_type=std_logic lab=RWL[15:0]*8}
C {lab_pin.sym} 80 -20 0 1 {name=l21 sig_type=std_logic lab=16*WBL[7:0]}
C {lab_pin.sym} 80 0 0 1 {name=l22 sig_type=std_logic lab=16*WBLB[7:0]}
C {lab_pin.sym} 80 20 0 1 {name=l23 sig_type=std_logic lab=16*RBL[7:0]}
C {lab_pin.sym} 0 -60 1 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 60 3 0 {name=l25 sig_type=std_logic lab=VSS}
C {write_driver.sym} 400 -300 0 0 {name=XWD[7:0]}
C {lab_pin.sym} 320 -320 0 0 {name=l26 sig_type=std_logic lab=D[7:0]}
C {lab_pin.sym} 320 -280 0 0 {name=l27 sig_type=std_logic lab=WE}
C {lab_pin.sym} 480 -320 0 1 {name=l28 sig_type=std_logic lab=WBL[7:0]}
C {lab_pin.sym} 480 -280 0 1 {name=l29 sig_type=std_logic lab=WBLB[7:0]}
C {lab_pin.sym} 400 -360 1 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -240 3 0 {name=l31 sig_type=std_logic lab=VSS}
C {rbl_precharge.sym} 400 0 0 0 {name=XPRE[7:0]}
C {lab_pin.sym} 480 0 0 1 {name=l32 sig_type=std_logic lab=RBL[7:0]}
C {lab_pin.sym} 320 0 0 0 {name=l33 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 400 -60 1 0 {name=l34 sig_type=std_logic lab=VDD}
C {read_buffer.sym} 400 300 0 0 {name=XRB[7:0]}
C {lab_pin.sym} 320 280 0 0 {name=l35 sig_type=std_logic lab=RBL[7:0]}
C {lab_pin.sym} 320 300 0 0 {name=l36 sig_type=std_logic lab=RCLK}
C {lab_pin.sym} 320 320 0 0 {name=l37 sig_type=std_logic lab=RCLKB}
C {lab_pin.sym} 480 300 0 1 {name=l38 sig_type=std_logic lab=Q[7:0]}
C {lab_pin.sym} 400 240 1 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 360 3 0 {name=l40 sig_type=std_logic lab=VSS}
