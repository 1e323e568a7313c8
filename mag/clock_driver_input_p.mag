magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2232 -2324 2232 2343
<< nwell >>
rect -232 -305 232 343
<< hvpmos >>
rect -40 -181 40 219
<< hvpdiff >>
rect -108 205 -40 219
rect -108 -167 -94 205
rect -62 -167 -40 205
rect -108 -181 -40 -167
rect 40 205 108 219
rect 40 -167 62 205
rect 94 -167 108 205
rect 40 -181 108 -167
<< hvpdiffc >>
rect -94 -167 -62 205
rect 62 -167 94 205
<< poly >>
rect -40 219 40 255
rect -40 -209 40 -181
rect -40 -241 -26 -209
rect 26 -241 40 -209
rect -40 -255 40 -241
<< polycont >>
rect -26 -241 26 -209
<< metal1 >>
rect -104 -167 -94 205
rect -62 -167 -52 205
rect 52 -167 62 205
rect 94 -167 104 205
rect -36 -241 -26 -209
rect 26 -241 36 -209
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 2.0 l 0.4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>
