magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2232 -2624 2232 2643
<< nwell >>
rect -232 -605 232 643
<< hvpmos >>
rect -40 -481 40 519
<< hvpdiff >>
rect -108 505 -40 519
rect -108 -467 -94 505
rect -62 -467 -40 505
rect -108 -481 -40 -467
rect 40 505 108 519
rect 40 -467 62 505
rect 94 -467 108 505
rect 40 -481 108 -467
<< hvpdiffc >>
rect -94 -467 -62 505
rect 62 -467 94 505
<< poly >>
rect -40 519 40 555
rect -40 -509 40 -481
rect -40 -541 -26 -509
rect 26 -541 40 -509
rect -40 -555 40 -541
<< polycont >>
rect -26 -541 26 -509
<< metal1 >>
rect -104 -467 -94 505
rect -62 -467 -52 505
rect 52 -467 62 505
rect 94 -467 104 505
rect -36 -541 -26 -509
rect 26 -541 36 -509
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 5.0 l 0.4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>
