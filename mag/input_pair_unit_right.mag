magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798163561
<< checkpaint >>
rect -2342 -2343 2342 2324
<< nwell >>
rect -342 -343 342 305
<< hvpmos >>
rect -150 -219 150 181
<< hvpdiff >>
rect -218 167 -150 181
rect -218 -205 -204 167
rect -172 -205 -150 167
rect -218 -219 -150 -205
rect 150 167 218 181
rect 150 -205 172 167
rect 204 -205 218 167
rect 150 -219 218 -205
<< hvpdiffc >>
rect -204 -205 -172 167
rect 172 -205 204 167
<< poly >>
rect -150 241 150 255
rect -150 209 -136 241
rect 136 209 150 241
rect -150 181 150 209
rect -150 -255 150 -219
<< polycont >>
rect -136 209 136 241
<< metal1 >>
rect -146 209 -136 241
rect 136 209 146 241
rect -214 -205 -204 167
rect -172 -205 -162 167
rect 162 -205 172 167
rect 204 -205 214 167
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 2.0 l 1.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>
