magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2232 -2244 2232 2263
<< nwell >>
rect -232 -225 232 263
<< hvpmos >>
rect -40 -101 40 139
<< hvpdiff >>
rect -108 125 -40 139
rect -108 -87 -94 125
rect -62 -87 -40 125
rect -108 -101 -40 -87
rect 40 125 108 139
rect 40 -87 62 125
rect 94 -87 108 125
rect 40 -101 108 -87
<< hvpdiffc >>
rect -94 -87 -62 125
rect 62 -87 94 125
<< poly >>
rect -40 139 40 175
rect -40 -129 40 -101
rect -40 -161 -26 -129
rect 26 -161 40 -129
rect -40 -175 40 -161
<< polycont >>
rect -26 -161 26 -129
<< metal1 >>
rect -104 -87 -94 125
rect -62 -87 -52 125
rect 52 -87 62 125
rect 94 -87 104 125
rect -36 -161 -26 -129
rect 26 -161 36 -129
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 1.2 l 0.4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>
