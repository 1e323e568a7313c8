magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2232 -2203 2232 2184
<< nwell >>
rect -232 -203 232 165
<< hvpmos >>
rect -40 -79 40 41
<< hvpdiff >>
rect -108 27 -40 41
rect -108 -65 -94 27
rect -62 -65 -40 27
rect -108 -79 -40 -65
rect 40 27 108 41
rect 40 -65 62 27
rect 94 -65 108 27
rect 40 -79 108 -65
<< hvpdiffc >>
rect -94 -65 -62 27
rect 62 -65 94 27
<< poly >>
rect -40 101 40 115
rect -40 69 -26 101
rect 26 69 40 101
rect -40 41 40 69
rect -40 -115 40 -79
<< polycont >>
rect -26 69 26 101
<< metal1 >>
rect -36 69 -26 101
rect 26 69 36 101
rect -104 -65 -94 27
rect -62 -65 -52 27
rect 52 -65 62 27
rect 94 -65 104 27
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 0.6 l 0.4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>
