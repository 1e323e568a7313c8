magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798146686
<< checkpaint >>
rect -2317 -2343 2317 2324
<< nwell >>
rect -317 -343 317 305
<< hvpmos >>
rect -125 -219 125 181
<< hvpdiff >>
rect -193 167 -125 181
rect -193 -205 -179 167
rect -147 -205 -125 167
rect -193 -219 -125 -205
rect 125 167 193 181
rect 125 -205 147 167
rect 179 -205 193 167
rect 125 -219 193 -205
<< hvpdiffc >>
rect -179 -205 -147 167
rect 147 -205 179 167
<< poly >>
rect -125 241 125 255
rect -125 209 -111 241
rect 111 209 125 241
rect -125 181 125 209
rect -125 -255 125 -219
<< polycont >>
rect -111 209 111 241
<< metal1 >>
rect -121 209 -111 241
rect 111 209 121 241
rect -189 -205 -179 167
rect -147 -205 -137 167
rect 137 -205 147 167
rect 179 -205 189 167
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 2.0 l 1.25 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>
