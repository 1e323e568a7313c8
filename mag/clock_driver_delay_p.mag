magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798021257
<< checkpaint >>
rect -2232 -2224 2232 2243
<< nwell >>
rect -232 -205 232 243
<< hvpmos >>
rect -40 -81 40 119
<< hvpdiff >>
rect -108 105 -40 119
rect -108 -67 -94 105
rect -62 -67 -40 105
rect -108 -81 -40 -67
rect 40 105 108 119
rect 40 -67 62 105
rect 94 -67 108 105
rect 40 -81 108 -67
<< hvpdiffc >>
rect -94 -67 -62 105
rect 62 -67 94 105
<< poly >>
rect -40 119 40 155
rect -40 -109 40 -81
rect -40 -141 -26 -109
rect 26 -141 40 -109
rect -40 -155 40 -141
<< polycont >>
rect -26 -141 26 -109
<< metal1 >>
rect -104 -67 -94 105
rect -62 -67 -52 105
rect 52 -67 62 105
rect 94 -67 104 105
rect -36 -141 -26 -109
rect 26 -141 36 -109
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 1.0 l 0.4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>
