magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2400 2219 2400 2255
rect -2468 -2200 2468 2219
rect -2400 -2274 2400 -2200
<< hvnmos >>
rect -400 -181 400 219
<< hvndiff >>
rect -468 205 -400 219
rect -468 -167 -454 205
rect -422 -167 -400 205
rect -468 -181 -400 -167
rect 400 205 468 219
rect 400 -167 422 205
rect 454 -167 468 205
rect 400 -181 468 -167
<< hvndiffc >>
rect -454 -167 -422 205
rect 422 -167 454 205
<< poly >>
rect -400 219 400 255
rect -400 -209 400 -181
rect -400 -241 -386 -209
rect 386 -241 400 -209
rect -400 -255 400 -241
<< polycont >>
rect -386 -241 386 -209
<< metal1 >>
rect -464 -167 -454 205
rect -422 -167 -412 205
rect 412 -167 422 205
rect 454 -167 464 205
rect -396 -241 -386 -209
rect 386 -241 396 -209
<< properties >>
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 2.0 l 4.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 0 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
