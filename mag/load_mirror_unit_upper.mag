magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2800 2219 2800 2255
rect -2868 -2200 2868 2219
rect -2800 -2274 2800 -2200
<< hvnmos >>
rect -800 -181 800 219
<< hvndiff >>
rect -868 205 -800 219
rect -868 -167 -854 205
rect -822 -167 -800 205
rect -868 -181 -800 -167
rect 800 205 868 219
rect 800 -167 822 205
rect 854 -167 868 205
rect 800 -181 868 -167
<< hvndiffc >>
rect -854 -167 -822 205
rect 822 -167 854 205
<< poly >>
rect -800 219 800 255
rect -800 -209 800 -181
rect -800 -241 -786 -209
rect 786 -241 800 -209
rect -800 -255 800 -241
<< polycont >>
rect -786 -241 786 -209
<< metal1 >>
rect -864 -167 -854 205
rect -822 -167 -812 205
rect 812 -167 822 205
rect 854 -167 864 205
rect -796 -241 -786 -209
rect 786 -241 796 -209
<< properties >>
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 2.0 l 8.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 0 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
