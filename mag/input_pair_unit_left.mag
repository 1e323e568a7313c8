magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798163561
<< checkpaint >>
rect -2342 -2324 2342 2343
<< nwell >>
rect -342 -305 342 343
<< hvpmos >>
rect -150 -181 150 219
<< hvpdiff >>
rect -218 205 -150 219
rect -218 -167 -204 205
rect -172 -167 -150 205
rect -218 -181 -150 -167
rect 150 205 218 219
rect 150 -167 172 205
rect 204 -167 218 205
rect 150 -181 218 -167
<< hvpdiffc >>
rect -204 -167 -172 205
rect 172 -167 204 205
<< poly >>
rect -150 219 150 255
rect -150 -209 150 -181
rect -150 -241 -136 -209
rect 136 -241 150 -209
rect -150 -255 150 -241
<< polycont >>
rect -136 -241 136 -209
<< metal1 >>
rect -214 -167 -204 205
rect -172 -167 -162 205
rect 162 -167 172 205
rect 204 -167 214 205
rect -146 -241 -136 -209
rect 136 -241 146 -209
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 2.0 l 1.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>
