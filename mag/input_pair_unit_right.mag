magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2392 -2343 2392 2324
<< nwell >>
rect -392 -343 392 305
<< hvpmos >>
rect -200 -219 200 181
<< hvpdiff >>
rect -268 167 -200 181
rect -268 -205 -254 167
rect -222 -205 -200 167
rect -268 -219 -200 -205
rect 200 167 268 181
rect 200 -205 222 167
rect 254 -205 268 167
rect 200 -219 268 -205
<< hvpdiffc >>
rect -254 -205 -222 167
rect 222 -205 254 167
<< poly >>
rect -200 241 200 255
rect -200 209 -186 241
rect 186 209 200 241
rect -200 181 200 209
rect -200 -255 200 -219
<< polycont >>
rect -186 209 186 241
<< metal1 >>
rect -196 209 -186 241
rect 186 209 196 241
rect -264 -205 -254 167
rect -222 -205 -212 167
rect 212 -205 222 167
rect 254 -205 264 167
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 2.0 l 2.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>
