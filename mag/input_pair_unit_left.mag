magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798146686
<< checkpaint >>
rect -2317 -2324 2317 2343
<< nwell >>
rect -317 -305 317 343
<< hvpmos >>
rect -125 -181 125 219
<< hvpdiff >>
rect -193 205 -125 219
rect -193 -167 -179 205
rect -147 -167 -125 205
rect -193 -181 -125 -167
rect 125 205 193 219
rect 125 -167 147 205
rect 179 -167 193 205
rect 125 -181 193 -167
<< hvpdiffc >>
rect -179 -167 -147 205
rect 147 -167 179 205
<< poly >>
rect -125 219 125 255
rect -125 -209 125 -181
rect -125 -241 -111 -209
rect 111 -241 125 -209
rect -125 -255 125 -241
<< polycont >>
rect -111 -241 111 -209
<< metal1 >>
rect -189 -167 -179 205
rect -147 -167 -137 205
rect 137 -167 147 205
rect 179 -167 189 205
rect -121 -241 -111 -209
rect 111 -241 121 -209
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 2.0 l 1.25 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>
