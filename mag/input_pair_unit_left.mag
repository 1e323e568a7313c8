magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2392 -2324 2392 2343
<< nwell >>
rect -392 -305 392 343
<< hvpmos >>
rect -200 -181 200 219
<< hvpdiff >>
rect -268 205 -200 219
rect -268 -167 -254 205
rect -222 -167 -200 205
rect -268 -181 -200 -167
rect 200 205 268 219
rect 200 -167 222 205
rect 254 -167 268 205
rect 200 -181 268 -167
<< hvpdiffc >>
rect -254 -167 -222 205
rect 222 -167 254 205
<< poly >>
rect -200 219 200 255
rect -200 -209 200 -181
rect -200 -241 -186 -209
rect 186 -241 200 -209
rect -200 -255 200 -241
<< polycont >>
rect -186 -241 186 -209
<< metal1 >>
rect -264 -167 -254 205
rect -222 -167 -212 205
rect 212 -167 222 205
rect 254 -167 264 205
rect -196 -241 -186 -209
rect 186 -241 196 -209
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 2.0 l 2.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>
